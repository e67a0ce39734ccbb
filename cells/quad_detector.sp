* quad_detector: two folded Gilbert cells with swapped ports and a chopped linear port
.subckt quad_detector ip in qp qn outp outn pd chop idet vdd vss
Xcore ip in qp qn outp outn pd pdb chop idet ctl vcm vcmref vdd vss quad_detector_core
Xcmfb vcm ctl vcmref pd pdb idet vdd vss quad_detector_cmfb
.ends quad_detector

* Gilbert cells, loads, biasing and power-down
.subckt quad_detector_core ip in qp qn outp outn pd pdb chop vdet ctl vcm vcmref vdd vss

* reference diode on the 50 uA from the bias, always on
* l=1u, as every vdet mirror, so the copies match
XMdiode vdet vdet vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XCdiode vdet vss cap_cmim w=25u l=25u

* local power-down inverter, minimum size since it drives only switch gates
XMinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMinvp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail steering gates
* A tail switch conducts while its gate is low: the straight pair's (gs) while chop is low, the
* crossed pair's (gx) while chop is high, and neither in power-down, which is what cuts the tails.
* chop acts through about 0.15 ns of RC, so the comparator has sampled before the output moves. The
* gates fall fast and rise slowly, so the tail always has a pair to flow in.
XRch chop chr vss rppd w=0.5u l=19u b=0
XCch chr vss cap_cmim w=3u l=3u
XMcin1 chb chr vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcip1 chb chr vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcin2 chd chb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcip2 chd chb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgsn1 gs chb gsx vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMgsn2 gsx pdb vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMgsp1 gs chb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMgsp2 gs pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMgxn1 gx chd gxx vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMgxn2 gxx pdb vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMgxp1 gx chd vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMgxp2 gx pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bias lines, always on
* vbp, vsk, vbl, vbw and vcas stay at their working levels in power-down, so the taps (about 5 pF
* on vbw) and the mirror gates need not move at wake-up. With the comparator they draw 149 uA in
* power-down (make detector-bench at tt, schematic).
* pmos mirror reference, 50 uA in power-down and 200 uA when on
* The second leg is switched at both ends, so vbp keeps its level and only its impedance falls
* fourfold while the detector runs. The charge that the tails and loads take from vbp at wake-up
* then returns within about 1 ns.
XMfeed vbp vdet xf1 vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfsw1 xf1 vdd vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpref vbp vbp xp1 vdd sg13_lv_pmos w=7.5u l=0.5u ng=2 as=2.55p ad=1.275p ps=16.36u pd=8.18u
XMpsw1 xp1 vss vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfeed2 vbp vdet xf2 vss sg13_lv_nmos w=15u l=1u ng=3 as=3.4p ad=3.4p ps=21.36u pd=21.36u
XMfsw2 xf2 pdb vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XMpref2 vbp vbp xp2 vdd sg13_lv_pmos w=22.5u l=0.5u ng=6 as=4.59p ad=3.825p ps=35.28u pd=29.4u
XMpsw2 xp2 pd vdd vdd sg13_lv_pmos w=15u l=0.13u ng=3 as=3.4p ad=3.4p ps=21.36u pd=21.36u
XCvbp vbp vdd cap_cmim w=12u l=12u

* sink gate line, mirrored from vbp, 50 uA in power-down and 200 uA when on
* The sinks copy the tails' reference, so they stay equal to the tails at every corner.
XMkf vsk vbp xk1 vdd sg13_lv_pmos w=7.5u l=0.5u ng=2 as=2.55p ad=1.275p ps=16.36u pd=8.18u
XMksw1 xk1 vss vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMkd vsk vsk xd1 vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMkdsw1 xd1 vdd vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMkf2 vsk vbp xk2 vdd sg13_lv_pmos w=22.5u l=0.5u ng=6 as=4.59p ad=3.825p ps=35.28u pd=29.4u
XMksw2 xk2 pd vdd vdd sg13_lv_pmos w=15u l=0.13u ng=3 as=3.4p ad=3.4p ps=21.36u pd=21.36u
XMkd2 vsk vsk xd2 vss sg13_lv_nmos w=15u l=1u ng=3 as=3.4p ad=3.4p ps=21.36u pd=21.36u
XMkdsw2 xd2 pdb vss vss sg13_lv_nmos w=7.5u l=0.13u ng=3 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XCvsk vsk vss cap_cmim w=12u l=12u

* linear port bias replica, 20 uA
* The 25.6k drop of about 0.5 V sets the headroom of the pmos tails.
XRrl vdd xlin vss rppd w=0.5u l=49u b=0
XMrlp vbl vbl xlin vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMrln vbl vdet vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCvbl vbl vss cap_cmim w=8u l=8u

* switching port bias replica, 20 uA
* The 15k drop of about 0.3 V puts the switch sources above the sinks' saturation voltage, and
* the replica runs at the density of a switch at balance. The cascode gate stands 0.15 V higher.
XMrwp vcas vbp vdd vdd sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRcas vcas vbw vss rppd w=0.5u l=14.6u b=0
XCcas vcas vss cap_cmim w=20u l=20u
XMrwn vbw vbw xsw vss sg13_lv_nmos w=4.96u l=0.13u as=1.686p ad=1.686p ps=10.6u pd=10.6u
XRrw xsw vss vss rppd w=0.5u l=28.8u b=0
XCvbw vbw vss cap_cmim w=8u l=8u

* switch channels lifted to vdd in power-down
* With the channels at 0 V, the switches stayed strongly inverted for tens of ns after
* power-down, since the taps discharge into vbw through 6k. Each tank then lost about 65 uS more
* than with the detector running (slow_cold, 0.9 Vpp), and the swing fell by 2.5% at cal_done.
* Lifted to vdd, every switch is off within a few ns, whatever its gate does. The fold-node
* pull-ups are minimum size, since every fF on the fold node costs gain.
XMupa spa pdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMuna sna pdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMupb spb pdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMunb snb pdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output loads
* Power-down opens the supply path.
* wide so its drop stays near 20 mV at 0.4 mA
XMSsw vsrc pd vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16 as=15.3p ad=13.6p ps=96.12u pd=85.44u
* Each load is a fixed part on vbp and a smaller part under common-mode control, so the loop
* has less gain to stabilise and ctl sees less gate capacitance.
XMSp rawp vbp vsrc vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
XMSn rawn vbp vsrc vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
XMScp rawp ctl vsrc vdd sg13_lv_pmos w=12u l=0.5u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XMScn rawn ctl vsrc vdd sg13_lv_pmos w=12u l=0.5u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u
* common-mode sense, 68k each, which also sets the differential output resistance
* The cross-coupled negative conductance is gone. With it the output came near latch at the
* slow cold corners and the gain ran from 0.87 V/rad at fast_hot_low to 4.35 at slow_bcs_passives
* (design/ngrun.py on benches/detector.sp of eda923c).
XRLp rawp vcm vss rppd w=0.5u l=130u b=0
XRLn rawn vcm vss rppd w=0.5u l=130u b=0

* cell a: switching port ip/in, linear port qp/qn
* Inputs are coupled through cap_cmim taps because the tanks sit at vdd.
* 123 fF, linear port
XClap qp lpa cap_cmim w=9u l=9u
XClan qn lna cap_cmim w=9u l=9u
* 600 fF, switching port, large against the switch gates for the most drive at the weak swing
XCwap ip cwap cap_cmim w=20u l=20u
XCwan in cwan cap_cmim w=20u l=20u
* 130 ohm on the switching drive, on a wide body for matching
* The linear current lags the switching drive by about 18 ps through the fold node, so each cell
* alone reads about 33 degrees off quadrature at tt and only the port swap cancels it. 1.43k
* aligned the ports, but then the switch gates' capacitance mismatch set the LO phase and the
* offset grew (schematic, benches/offset.sp on design copies).
XRdap cwap wpa vss rppd w=4u l=2u b=0
XRdan cwan wna vss rppd w=4u l=2u b=0
* gate bias, 10k on the linear port and 6k on the switching port
* The switching taps are large, so 6k keeps their bias time constant near 3.8 ns. The tap charge
* moves with the tank amplitude at start-up and after each wake-up.
XRlap lpa vbl vss rppd w=0.5u l=19.2u b=0
XRlan lna vbl vss rppd w=0.5u l=19.2u b=0
XRwap wpa vbw vss rppd w=0.5u l=11.5u b=0
XRwan wna vbw vss rppd w=0.5u l=11.5u b=0
* 200 uA tail
XMta ta vbp vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 as=6.8p ad=5.1p ps=42.72u pd=32.04u
* tail steering, straight pair while chop is low, crossed pair while it is high
XMcsa tsa gs ta vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
XMcca tca gx ta vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
* linear pairs, small so the fold node stays fast
* Both pairs take their gates from the same taps, so each tap sees one conducting and one idle
* device in either chop state.
XMlap spa lpa tsa vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=2.72p ps=8.68u pd=17.36u
XMlan sna lna tsa vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=2.72p ps=8.68u pd=17.36u
XMlxap sna lpa tca vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=2.72p ps=8.68u pd=17.36u
XMlxan spa lna tca vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=2.72p ps=8.68u pd=17.36u
* 200 uA sinks, equal to the tail so no switch pair runs dry, l=1u for a high fold-node impedance
* Power-down opens the sinks' shared source switch. Their gates (about 2 pF) stay on vsk, since
* pulling that charge from a gate line at wake-up held the sinks weak for some 15 ns (schematic,
* design/ngrun.py at tt).
XMksw ks pdb vss vss sg13_lv_nmos w=40u l=0.13u ng=8 as=6.8p ad=5.44p ps=50.72u pd=43.52u
XMkap spa vsk ks vss sg13_lv_nmos w=20u l=1u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
XMkan sna vsk ks vss sg13_lv_nmos w=20u l=1u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
* minimum length for sharp switching at the weak swing
XMsa1 cp wpa spa vss sg13_lv_nmos w=12.4u l=0.13u ng=2 as=2.108p ad=4.216p ps=13.08u pd=26.16u
XMsa2 cn wna spa vss sg13_lv_nmos w=12.4u l=0.13u ng=2 as=2.108p ad=4.216p ps=13.08u pd=26.16u
XMsa3 cp wna sna vss sg13_lv_nmos w=12.4u l=0.13u ng=2 as=2.108p ad=4.216p ps=13.08u pd=26.16u
XMsa4 cn wpa sna vss sg13_lv_nmos w=12.4u l=0.13u ng=2 as=2.108p ad=4.216p ps=13.08u pd=26.16u

* cell b: switching port qp/qn, linear port ip/in
XClbp ip lpb cap_cmim w=9u l=9u
XClbn in lnb cap_cmim w=9u l=9u
XCwbp qp cwbp cap_cmim w=20u l=20u
XCwbn qn cwbn cap_cmim w=20u l=20u
XRdbp cwbp wpb vss rppd w=4u l=2u b=0
XRdbn cwbn wnb vss rppd w=4u l=2u b=0
XRlbp lpb vbl vss rppd w=0.5u l=19.2u b=0
XRlbn lnb vbl vss rppd w=0.5u l=19.2u b=0
XRwbp wpb vbw vss rppd w=0.5u l=11.5u b=0
XRwbn wnb vbw vss rppd w=0.5u l=11.5u b=0
XMtb tb vbp vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 as=6.8p ad=5.1p ps=42.72u pd=32.04u
XMcsb tsb gs tb vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
XMccb tcb gx tb vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
XMlbp spb lpb tsb vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=2.72p ps=8.68u pd=17.36u
XMlbn snb lnb tsb vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=2.72p ps=8.68u pd=17.36u
XMlxbp snb lpb tcb vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=2.72p ps=8.68u pd=17.36u
XMlxbn spb lnb tcb vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=2.72p ps=8.68u pd=17.36u
XMkbp spb vsk ks vss sg13_lv_nmos w=20u l=1u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
XMkbn snb vsk ks vss sg13_lv_nmos w=20u l=1u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
XMsb1 cp wpb spb vss sg13_lv_nmos w=12.4u l=0.13u ng=2 as=2.108p ad=4.216p ps=13.08u pd=26.16u
XMsb2 cn wnb spb vss sg13_lv_nmos w=12.4u l=0.13u ng=2 as=2.108p ad=4.216p ps=13.08u pd=26.16u
XMsb3 cp wnb snb vss sg13_lv_nmos w=12.4u l=0.13u ng=2 as=2.108p ad=4.216p ps=13.08u pd=26.16u
XMsb4 cn wpb snb vss sg13_lv_nmos w=12.4u l=0.13u ng=2 as=2.108p ad=4.216p ps=13.08u pd=26.16u

* output cascodes
* The switch pairs' drain conductance (about 65 uS each, four on each output, at tt) would otherwise
* set the output resistance. Behind the cascodes the sense resistors set it instead.
XMcap rawp vcas cp vss sg13_lv_nmos w=24u l=0.26u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
XMcan rawn vcas cn vss sg13_lv_nmos w=24u l=0.26u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
XMucp cp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMucn cn pdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* power-down parks the outputs at their working level and ctl near its own
* ctl works 0.13 to 0.17 V above vbp at every corner, close to a quarter of the way to vdd, so it
* waits there. Parked at idet it was up to 0.12 V off, and the outputs fell to 0.2 V at wake-up
* while the common-mode loop slewed it back (schematic, design/ngrun.py at the corners).
XMopp rawp pd vcmref vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMopn rawn pd vcmref vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpksw pktop pdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRpkt pktop vpark vss rppd w=0.5u l=346u b=0
XRpkb vpark vbp vss rppd w=0.5u l=115u b=0
XMopd ctl pd vpark vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u

* output filter
* The load node itself gives the first pole, so one rppd section follows, 5.2k into the
* comparator's sampling capacitors.
XRfp rawp outp vss rppd w=0.5u l=10u b=0
XRfn rawn outn vss rppd w=0.5u l=10u b=0

.ends quad_detector_core

* common-mode amplifier and its reference
.subckt quad_detector_cmfb vcm ctl vref pd pdb vdet vdd vss

* reference, 0.6 vdd at 12 uA, on in power-down as the outputs' park level
XRrft vdd vref vss rppd w=0.5u l=80u b=0
XRrfb vref vss vss rppd w=0.5u l=120u b=0

* amplifier, 20 uA
* l=0.5u pair and mirror for a modest gain
XMo1 od vcm otail vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo2 ctl vref otail vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo3 od od vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMo4 ctl od vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMot otail vdet otsw vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMotsw otsw pdb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* dominant pole of the common-mode loop, with a zero near the second pole at the load node
* The capacitor returns to vss, so the charge it gives up when ctl is parked never comes from vdd.
XRz ctl ctlz vss rppd w=1u l=8u b=0
XCctl ctlz vss cap_cmim w=48u l=48u
.ends quad_detector_cmfb
