* harness: bench parts shared by the core and cal benches

* reference current from the IP's own supply, through a real source impedance
Iref vdd iref_src dc 50u
Rref_par vdd iref_src 500k
Rref iref_src iref 1k
Cref iref 0 0.2p

* next stages, fed from the bench's own supply so that the IP's current is read alone
Vbench vddb 0 {vdd}
XbufI ip in vddb 0 buffer_load
XbufQ qp qn vddb 0 buffer_load

* differential tank capacitance at midscale (design/tank_ac.sp at tt), and the side of a
* cap_cmim that adds |asym| of it, from C = 1.5 fF/um2 area plus 0.04 fF/um edge
.param ctank=0.666p
.param casym={abs(asym)*ctank}
.param side={(-0.1067 + sqrt(0.01138 + 4*casym/1.5e-15))/2*1u}

* start-up kick
* Independent seeded draws across each tank, white to 50 GHz. The bench sets their size from the
* density that .noise finds across the tank before enable, with these sources as its inputs.
IkickI ip in dc 0 ac 1 trrandom(2 10p 0 1u 0)
IkickQ qp qn dc 0 ac 1 trrandom(2 10p 0 1u 0)

.subckt cmos_load a vdd vss
XM1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM2 y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends cmos_load

* buffer input
* An sg13_lv pair with a 1 mA tail and resistor loads, as the CML buffer that follows the oscillator.
.subckt buffer_load p n vdd vss
XM1 c1 p e vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u
XM2 c2 n e vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u
XR1 vdd c1 vss rppd w=1u l=1.6u b=0
XR2 vdd c2 vss rppd w=1u l=1.6u b=0
XRt e vss vss rppd w=1u l=1.2u b=0
.ends buffer_load
