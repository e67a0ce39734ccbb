* coupling_gm: degenerated npn13G2 pair from a capacitive tap of one tank into the other
.subckt coupling_gm inp inn outp outn vtail en vdd vss

* input tap
* 40 fF into about 65 fF at the base passes 0.38 of the source tank's swing
XCt1 inp b1 cap_cmim w=5.1u l=5.1u
XCt2 inn b2 cap_cmim w=5.1u l=5.1u
XCs1 b1 vss cap_cmim w=4.6u l=4.6u
XCs2 b2 vss cap_cmim w=4.6u l=4.6u

* base bias from vdd
* 5 kohm puts the tap's high-pass corner near 0.3 GHz, and the bases sit about 15 mV below vdd
XRb1 vdd b1 vss rppd w=0.5u l=9.6u b=0
XRb2 vdd b2 vss rppd w=0.5u l=9.6u b=0

* pair
* mean self-heating as a fixed rise, as in lc_core, 0.6 mW at 3.3 K/mW
XQ1 outp b1 e1 vss npn13G2 Nx=4 selft=0 dtemp=2
XQ2 outn b2 e2 vss npn13G2 Nx=4 selft=0 dtemp=2

* degeneration between the emitters, so no DC flows in it
* 900 ohm with 150 fF across it gives a small-signal lead near 50 degrees at 5 GHz. A 33 to
* 37 degree lead left the wrong rotation stable once forced, so we set it well past that.
XRdeg e1 e2 vss rppd w=2u l=6.9u b=0
XClead1 e1 e2 cap_cmim w=7.0u l=7.0u
XClead2 e2 e1 cap_cmim w=7.0u l=7.0u

* split tails, 0.65 mA each from a 1:13 mirror of the bias
XMt1 e1 vtail s1 vss sg13_lv_nmos w=50u l=0.3u ng=10 as=8.5p ad=8.5p ps=60u pd=60u
XMt2 e2 vtail s2 vss sg13_lv_nmos w=50u l=0.3u ng=10 as=8.5p ad=8.5p ps=60u pd=60u

* enable switches, about 12 mV drop each
XMsw1 s1 engate vss vss sg13_lv_nmos w=36u l=0.13u ng=8 as=6.1p ad=6.1p ps=42u pd=42u
XMsw2 s2 engate vss vss sg13_lv_nmos w=36u l=0.13u ng=8 as=6.1p ad=6.1p ps=42u pd=42u

* enable driver
XMn1 enb en vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMp1 enb en vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMn2 engate enb vss vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMp2 engate enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.4u pd=5.4u
.ends coupling_gm
