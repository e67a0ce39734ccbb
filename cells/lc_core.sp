* lc_core: npn13G2 cross-coupled pair with capacitive base feedback and an enable-gated tail
.subckt lc_core p n vtail en vbase vdd vss

* switching pair
* Nx = 4 keeps Vbe near 0.88 V at 1.1 mA and -20 C, which sets the tail headroom.
* The model's thermal node stalled the solver at 105 C, where each device cuts off once a cycle.
* Its time constant is about 5 ns, so only the mean rise counts: selft=0 with dtemp=3 for the
* 1 mW that each device dissipates at 3.3 K/mW.
XQ1 p bp e vss npn13G2 Nx=4 selft=0 dtemp=3
XQ2 n bn e vss npn13G2 Nx=4 selft=0 dtemp=3

* base feedback from the opposite collector
* 80 fF against about 30 fF of base input gives a divider near 0.7 and a loop gain above 3
XCc1 bp n cap_cmim w=7.3u l=7.3u
XCc2 bn p cap_cmim w=7.3u l=7.3u

* base bias from vbase
* 2 kohm is six times the feedback capacitor's reactance and drops 10 mV of base current
XRb1 bp vbase vss rppd w=0.5u l=3.8u b=0
XRb2 bn vbase vss rppd w=0.5u l=3.8u b=0

* fixed tank capacitance, drawn in both orientations so the bottom plates load both sides alike
XCt1 p n cap_cmim w=13.4u l=11.5u
XCt2 n p cap_cmim w=13.4u l=11.5u

* tail, 1.46 mA at tt from a 1:11.8 copy of the bias diode
* 160 um at 0.3 um gives a knee near 0.12 V, under the 0.13 V headroom budget
XMtail e vtail s vss sg13_lv_nmos w=160u l=0.3u ng=32 as=27.2p ad=27.2p ps=180u pd=180u

* enable switch on the source side, so the tail gate never moves
* 120 um drops under 10 mV at the tail current with the gate at vdd
XMsw s engate vss vss sg13_lv_nmos w=120u l=0.13u ng=24 as=20.4p ad=20.4p ps=135u pd=135u

* enable driver, two inverters sized up by four so the switch gate turns in about 50 ps
XMn1 enb en vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMp1 enb en vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMn2 engate enb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.4u pd=5.4u
XMp2 engate enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.36p ad=1.36p ps=9.4u pd=9.4u
.ends lc_core
