* quad_detector: two folded Gilbert cells with swapped ports, common-mode loop split out
.subckt quad_detector ip in qp qn outp outn pd idet vdd vss
Xcore ip in qp qn outp outn pd pdb idet vdet ctl vcm vdd vss quad_detector_core
Xcmfb vcm ctl pd pdb vdet idet vdd vss quad_detector_cmfb
.ends quad_detector

* Gilbert cells, loads, biasing and power-down
.subckt quad_detector_core ip in qp qn outp outn pd pdb idet vdet ctl vcm vdd vss

* reference ladder on the 50 uA from the bias
* The current always flows, so vdet and idet hold their levels in power-down. idet sits one
* resistor drop above vdet, near the working level of ctl, and serves as its park level.
XRlad idet vdet vss rppd w=0.5u l=8.7u b=0
* l=1u, as every vdet mirror, so the copies match
XMdiode vdet vdet vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* 1 pF on vdet, 0.25 pF on the park level
XCdiode vdet vss cap_cmim w=25u l=25u
XCpark idet vss cap_cmim w=13u l=13u

* local power-down inverter, minimum size since it drives only switch gates
XMinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMinvp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pmos mirror reference, 200 uA
* vbp carries about 1.4 pF of tail and load gates and rises to vdd in power-down, so the
* reference runs at four times the unit current to bring it back within a few ns of wake-up.
XMfeed nfeed vdet vss vss sg13_lv_nmos w=20u l=1u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
XMfeedsw vbp pdb nfeed vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMpref vbp vbp vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 as=6.8p ad=5.1p ps=42.72u pd=32.04u
XMpup vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCvbp vbp vdd cap_cmim w=6u l=6u

* linear port bias replica, 80 uA
* The 6.4k drop of about 0.5 V sets the headroom of the pmos tails. The replica runs at four
* fifths of a linear device's current so that vbl, parked at vss, returns within a few ns.
XMrlsw xrtop pd vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRrl xrtop xlin vss rppd w=2u l=49u b=0
XMrlp vbl vbl xlin vdd sg13_lv_pmos w=6.4u l=0.13u ng=2 as=2.176p ad=1.088p ps=14.16u pd=7.08u
XMrln vbl vdet xlinsw vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMrlsw2 xlinsw pdb vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Power-down parks vbl at vss, 0.2 to 0.3 V below its working level, so its charge goes to ground.
XMrlpd vbl pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCvbl vbl vss cap_cmim w=8u l=8u

* switching port bias replica, 80 uA
* The 3.75k drop of about 0.3 V puts the switch sources above the sinks' saturation voltage.
* vbw carries the eight switch gates and their taps (about 5 pF), so the replica runs at four
* times the density-setting current to restore it quickly after wake-up.
XMrwp vbw vbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
* eight fifths of a switch at 80 uA, the density of a switch at balance
XMrwn vbw vbw xsw vss sg13_lv_nmos w=19.84u l=0.13u ng=4 as=5.059p ad=3.373p ps=31.8u pd=21.2u
XRrw xsw xswsw vss rppd w=2u l=28.8u b=0
XMrwsw xswsw pdb vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
* Power-down parks vbw at idet, within about 5 mV of its working level at tt, so little tap
* charge moves and wake-up is quick. The switches are held off from their channel side instead.
XMrwpd vbw pd idet vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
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
XMurp rawp pdb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMurn rawn pdb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output loads
* Power-down opens the supply path, and the outputs rise to vdd with the switch channels.
* wide so its drop stays near 20 mV at 0.6 mA
XMSsw vsrc pd vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16 as=15.3p ad=13.6p ps=96.12u pd=85.44u
* Each load is a fixed part on vbp and a smaller part under common-mode control, so the loop
* has less gain to stabilise and ctl sees less gate capacitance. Long channels for matching.
XMSp rawp vbp vsrc vdd sg13_lv_pmos w=66u l=1u ng=12 as=13.09p ad=11.22p ps=81.76u pd=70.08u
XMSn rawn vbp vsrc vdd sg13_lv_pmos w=66u l=1u ng=12 as=13.09p ad=11.22p ps=81.76u pd=70.08u
XMScp rawp ctl vsrc vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
XMScn rawn ctl vsrc vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
* 80k each, common-mode sense
XRLp rawp vcm vss rppd w=0.5u l=154u b=0
XRLn rawn vcm vss rppd w=0.5u l=154u b=0

* negative conductance
* The cross-coupled pair cancels part of the switches' output conductance. Each side has its own
* 60 uA from vdet and the sources are joined through 24k, so the cancellation is set mostly by
* the resistor and changes less over temperature than a plain pair's. A stronger pair latches at
* slow_cold, where the rest of the output conductance is lowest.
XMxp rawp rawn xsp vss sg13_lv_nmos w=8u l=0.4u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMxn rawn rawp xsn vss sg13_lv_nmos w=8u l=0.4u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XRxd xsp xsn vss rppd w=0.5u l=46u b=0
* Any mismatch between the two tails reaches the output as a plain offset, so they are long
* and large (20 um2 each).
XMxtp xtp vdet vss vss sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
XMxtn xtn vdet vss vss sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
* drain-side switches, open in power-down, so the tails keep the mirror's source voltage
XMxswp xsp pdb xtp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMxswn xsn pdb xtn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cell a: switching port ip/in, linear port qp/qn
* Inputs are coupled through cap_cmim taps because the tanks sit at vdd.
* 123 fF, linear port
XClap qp lpa cap_cmim w=9u l=9u
XClan qn lna cap_cmim w=9u l=9u
* 600 fF, switching port, large against the switch gates for the most drive at the weak swing
XCwap ip cwap cap_cmim w=20u l=20u
XCwan in cwan cap_cmim w=20u l=20u
* 130 ohm matches the switching drive to the lag of the fold node
XRdap cwap wpa vss rppd w=1u l=0.5u b=0
XRdan cwan wna vss rppd w=1u l=0.5u b=0
* gate bias, 10k on the linear port and 6k on the switching port
* The switching taps are large, so 6k keeps their bias time constant near 3.8 ns. The tap charge
* moves with the tank amplitude at start-up and after each wake-up.
XRlap lpa vbl vss rppd w=0.5u l=19.2u b=0
XRlan lna vbl vss rppd w=0.5u l=19.2u b=0
XRwap wpa vbw vss rppd w=0.5u l=11.5u b=0
XRwan wna vbw vss rppd w=0.5u l=11.5u b=0
* 200 uA tail
XMta ta vbp vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 as=6.8p ad=5.1p ps=42.72u pd=32.04u
* linear pair, small so the fold node stays fast
XMlap spa lpa ta vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=2.72p ps=8.68u pd=17.36u
XMlan sna lna ta vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=2.72p ps=8.68u pd=17.36u
* 200 uA sinks, equal to the tail so no switch pair runs dry, l=1u for a high fold-node impedance
* The sinks' gate line vsk follows vdet through a pass switch and falls to vss in power-down,
* so the lifted fold nodes draw nothing. A switch in the sink's drain or source cost gain or
* current: its capacitance on the fold node took the gain to 0.90 V/rad at tt (8 um), and its
* drop moved the sink current enough to rail the common-mode loop at fast_hot (3 um).
XMskp vdet pdb vsk vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMskd vsk pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMkap spa vsk vss vss sg13_lv_nmos w=20u l=1u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
XMkan sna vsk vss vss sg13_lv_nmos w=20u l=1u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
* 1.6 um2 for the switching-pair offset, at minimum length for sharp switching at the weak swing
XMsa1 rawp wpa spa vss sg13_lv_nmos w=12.4u l=0.13u ng=2 as=2.108p ad=4.216p ps=13.08u pd=26.16u
XMsa2 rawn wna spa vss sg13_lv_nmos w=12.4u l=0.13u ng=2 as=2.108p ad=4.216p ps=13.08u pd=26.16u
XMsa3 rawp wna sna vss sg13_lv_nmos w=12.4u l=0.13u ng=2 as=2.108p ad=4.216p ps=13.08u pd=26.16u
XMsa4 rawn wpa sna vss sg13_lv_nmos w=12.4u l=0.13u ng=2 as=2.108p ad=4.216p ps=13.08u pd=26.16u

* cell b: switching port qp/qn, linear port ip/in
XClbp ip lpb cap_cmim w=9u l=9u
XClbn in lnb cap_cmim w=9u l=9u
XCwbp qp cwbp cap_cmim w=20u l=20u
XCwbn qn cwbn cap_cmim w=20u l=20u
XRdbp cwbp wpb vss rppd w=1u l=0.5u b=0
XRdbn cwbn wnb vss rppd w=1u l=0.5u b=0
XRlbp lpb vbl vss rppd w=0.5u l=19.2u b=0
XRlbn lnb vbl vss rppd w=0.5u l=19.2u b=0
XRwbp wpb vbw vss rppd w=0.5u l=11.5u b=0
XRwbn wnb vbw vss rppd w=0.5u l=11.5u b=0
XMtb tb vbp vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 as=6.8p ad=5.1p ps=42.72u pd=32.04u
XMlbp spb lpb tb vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=2.72p ps=8.68u pd=17.36u
XMlbn snb lnb tb vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=2.72p ps=8.68u pd=17.36u
XMkbp spb vsk vss vss sg13_lv_nmos w=20u l=1u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
XMkbn snb vsk vss vss sg13_lv_nmos w=20u l=1u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
XMsb1 rawp wpb spb vss sg13_lv_nmos w=12.4u l=0.13u ng=2 as=2.108p ad=4.216p ps=13.08u pd=26.16u
XMsb2 rawn wnb spb vss sg13_lv_nmos w=12.4u l=0.13u ng=2 as=2.108p ad=4.216p ps=13.08u pd=26.16u
XMsb3 rawp wnb snb vss sg13_lv_nmos w=12.4u l=0.13u ng=2 as=2.108p ad=4.216p ps=13.08u pd=26.16u
XMsb4 rawn wpb snb vss sg13_lv_nmos w=12.4u l=0.13u ng=2 as=2.108p ad=4.216p ps=13.08u pd=26.16u

* output filter
* The load node itself gives the first pole, so one rppd section follows.
XCrp rawp vss cap_cmim w=1.2u l=1.2u
XCrn rawn vss cap_cmim w=1.2u l=1.2u
* 5.2k into the comparator's input capacitance
XRfp rawp outp vss rppd w=0.5u l=10u b=0
XRfn rawn outn vss rppd w=0.5u l=10u b=0
XCfp outp vss cap_cmim w=1.2u l=1.2u
XCfn outn vss cap_cmim w=1.2u l=1.2u

* stand-ins for the switch channels in power-down
* The lifted fold nodes take the switch channels away in power-down, which cut the input
* capacitance by about 2.5 fF per node. These nmos invert only while pdb is low, and 1.5 x 0.26 um
* puts back about 2.9 fF behind each switching tap.
XMcwap pdb wpa pdb vss sg13_lv_nmos w=1.5u l=0.26u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMcwan pdb wna pdb vss sg13_lv_nmos w=1.5u l=0.26u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMcwbp pdb wpb pdb vss sg13_lv_nmos w=1.5u l=0.26u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMcwbn pdb wnb pdb vss sg13_lv_nmos w=1.5u l=0.26u as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends quad_detector_core

* common-mode amplifier and its reference
.subckt quad_detector_cmfb vcm ctl pd pdb vdet idet vdd vss

* reference, 0.6 vdd at 6 uA
XMrfsw vrtop pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRrft vrtop vref vss rppd w=0.5u l=80u b=0
XRrfb vref vss vss rppd w=0.5u l=120u b=0

* amplifier, 40 uA
* l=0.5u pair and mirror for a modest gain
XMo1 od vcm otail vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMo2 ctl vref otail vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMo3 od od vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMo4 ctl od vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMot otail vdet otsw vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMotsw otsw pdb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Power-down parks ctl at idet, close to its working level, to shorten wake-up.
XMopd ctl pd idet vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
* dominant pole of the common-mode loop, with a zero near the second pole at the load node
* The capacitor returns to vss, so the charge it gives up when ctl is parked never comes from vdd.
XRz ctl ctlz vss rppd w=1u l=11.5u b=0
XCctl ctlz vss cap_cmim w=40u l=40u
.ends quad_detector_cmfb
