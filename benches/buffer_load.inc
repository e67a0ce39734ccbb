* buffer_load: input of the next stage on each differential output
* An sg13_lv pair with a 1 mA tail and resistor loads, as the CML buffer that follows the oscillator.
.subckt buffer_load p n vdd vss
XM1 c1 p e vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u
XM2 c2 n e vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u
XR1 vdd c1 vss rppd w=1u l=1.6u b=0
XR2 vdd c2 vss rppd w=1u l=1.6u b=0
XRt e vss vss rppd w=1u l=1.2u b=0
.ends buffer_load
