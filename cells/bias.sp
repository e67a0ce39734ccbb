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
* core: 1/11.8 of the tail, with a copy of its enable switch held on
* The ratio gives 1.76 mA, but the tail runs at a lower Vds than this diode and carries 1.26 to
* 1.69 mA (1.46 mA at tt). We keep it that low because the ff swing sets the base-collector
* peaks, which are highest at ff, 1.26 V and -20 C.
XMtc ntail_core ntail_core tsc vss sg13_lv_nmos w=13.6u l=0.3u ng=2 as=2.31p ad=2.31p ps=14.9u pd=14.9u
XMtcs tsc vdd vss vss sg13_lv_nmos w=8.8u l=0.13u ng=2 as=1.5p ad=1.5p ps=9.8u pd=9.8u
* coupling: 1/4.33 of each 0.65 mA coupling tail
XMtp ntail_cpl ntail_cpl tsp vss sg13_lv_nmos w=11.5u l=0.3u ng=2 as=1.96p ad=1.96p ps=12.6u pd=12.6u
XMtps tsp vdd vss vss sg13_lv_nmos w=8.3u l=0.13u ng=2 as=1.41p ad=1.41p ps=9.3u pd=9.3u

* base bias
* vbase stands one Vbe above the headroom that a core tail and its switch need: a diode-connected
* npn13G2 near the core devices' current density (Nx = 1 at 260 to 375 uA against 160 to 210 uA
* per emitter in the core) on a margin resistor and a replica of the tail and switch at the same
* gate. The bases then fall with Vbe when hot, which keeps the core's base-collector junctions
* below 0.4 V forward at the peaks.
XQrep vbase vbase hrep vss npn13G2 Nx=1 selft=0 dtemp=3
* about 0.17 V of margin at tt
* This leaves every core tail at least 47 mV above its saturation voltage at the corners and
* crossings, and the base-collector peaks at 0.38 V or less.
XRm hrep erep vss rppd w=2u l=3.9u b=0
* The replica is 64 um, so the feed holds it in triode at about a quarter of its saturation
* voltage. Its drain then rises when hot, though by less than the core tail's saturation voltage.
XMrep erep vtail_core srep vss sg13_lv_nmos w=64u l=0.3u ng=8 as=10.9p ad=10.9p ps=72u pd=72u
XMreps srep vdd vss vss sg13_lv_nmos w=15u l=0.13u ng=3 as=2.55p ad=2.55p ps=18u pd=18u

* feed, 7 x 50 uA from a wide pmos with no degeneration
* At slow_cold the stack would stand within 40 mV of vdd, so the feed leaves saturation there and
* vbase stops about 65 mV under vdd with 260 uA in the diode.
XMnf pfeed iref vss vss sg13_lv_nmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u
XMpfd pfeed pfeed vdd vdd sg13_lv_pmos w=80u l=0.3u ng=16 as=13.6p ad=13.6p ps=90u pd=90u
XMpf vbase pfeed vdd vdd sg13_lv_pmos w=560u l=0.3u ng=112 as=95.2p ad=95.2p ps=630u pd=630u

* tail lines tied straight to their diodes
XRtc ntail_core vtail_core vss rppd w=4u l=0.5u b=0
XRtp ntail_cpl vtail_cpl vss rppd w=4u l=0.5u b=0

* decoupling: 5 pF and 3 pF on the tail lines, 1 pF on vbase
XCd1 vtail_core vss cap_cmim w=58u l=58u
XCd2 vtail_cpl vss cap_cmim w=45u l=45u
XCd3 vbase vdd cap_cmim w=25u l=25u
.ends bias
