* bias: always-on degenerated mirror from iref with decoupled outputs
.subckt bias iref vtail_core vtail_cpl vbase idet vdd vss

* reference, 50 uA sunk from the iref pin
XMref iref iref vss vss sg13_lv_nmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u

* nmos side of the mirror, 50 uA into each pmos diode
XMn1 pgate iref vss vss sg13_lv_nmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u

* pmos diode and its copies, 50 uA per 10 um
* rppd degeneration of 1 kohm per 50 uA makes the copies depend on resistor ratios more than on Vt
XMpd pgate pgate sp0 vdd sg13_lv_pmos w=10u l=1u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u
XRp0 vdd sp0 vss rppd w=1u l=4u b=0
XMpc ntail_core pgate sp1 vdd sg13_lv_pmos w=30u l=1u ng=6 as=5.1p ad=5.1p ps=34u pd=34u
XRp1 vdd sp1 vss rppd w=3u l=4u b=0
XMpp ntail_cpl pgate sp2 vdd sg13_lv_pmos w=30u l=1u ng=6 as=5.1p ad=5.1p ps=34u pd=34u
XRp2 vdd sp2 vss rppd w=3u l=4u b=0

* detector bias, 50 uA sourced into the detector's own diode
* The detector gets a current, not a voltage, so its power-up and power-down never reach the
* reference node that sets the tails.
XMpdet idet pgate sp3 vdd sg13_lv_pmos w=10u l=1u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u
XRp3 vdd sp3 vss rppd w=1u l=4u b=0

* tail references
* When en closes the tail switches, the tails' channels draw about 0.1 pC from their gate line.
* We feed each line from a 150 uA diode (about 500 ohm) with 3 to 5 pF on it and no series
* filter, so the dip stays near 15% and recovers in under 2 ns.
* core: 1/14.7 of the 2.2 mA tail, with a copy of its enable switch held on
XMtc ntail_core ntail_core tsc vss sg13_lv_nmos w=10.9u l=0.3u ng=2 as=1.85p ad=1.85p ps=12u pd=12u
XMtcs tsc vdd vss vss sg13_lv_nmos w=8.2u l=0.13u ng=2 as=1.4p ad=1.4p ps=9.2u pd=9.2u
* coupling: 1/4.33 of each 0.65 mA coupling tail
XMtp ntail_cpl ntail_cpl tsp vss sg13_lv_nmos w=11.5u l=0.3u ng=2 as=1.96p ad=1.96p ps=12.6u pd=12.6u
XMtps tsp vdd vss vss sg13_lv_nmos w=8.3u l=0.13u ng=2 as=1.41p ad=1.41p ps=9.3u pd=9.3u

* base bias
* vbase sits one resistor drop (about 60 mV with the core base currents) below vdd, so the
* tails get all the headroom that the supply allows. The diode and tail replica carry the
* 50 uA that sets the drop.
XRvb vdd vbase vss rppd w=1u l=3.4u b=0
XQrep vbase vbase erep vss npn13G2 Nx=1
XMrep erep vtail_core srep vss sg13_lv_nmos w=3.64u l=0.3u as=0.62p ad=0.62p ps=4.3u pd=4.3u
XMreps srep vdd vss vss sg13_lv_nmos w=2.73u l=0.13u as=0.46p ad=0.46p ps=3.3u pd=3.3u

* tail lines tied straight to their diodes
XRtc ntail_core vtail_core vss rppd w=4u l=0.5u b=0
XRtp ntail_cpl vtail_cpl vss rppd w=4u l=0.5u b=0

* decoupling: 5 pF and 3 pF on the tail lines, 1 pF on vbase
XCd1 vtail_core vss cap_cmim w=58u l=58u
XCd2 vtail_cpl vss cap_cmim w=45u l=45u
XCd3 vbase vdd cap_cmim w=25u l=25u
.ends bias
