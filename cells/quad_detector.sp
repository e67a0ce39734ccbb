* Quadrature phase detector: two folded Gilbert cells with swapped ports
.subckt quad_detector ip in qp qn outp outn pd idet vdd vss

* own reference diode on the 50 uA from the bias, with 1 pF decoupling
XMdiode vdet vdet vss vss sg13_lv_nmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u
XCdiode vdet vss cap_cmim w=25u l=25u

* local power-down inverter, minimum size
XMinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMinvp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pmos mirror reference, 50 uA
XMfeed nfeed vdet vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.7u pd=10.7u
* power-down switches are small, they carry 50 uA at most
XMfeedsw vbp pdb nfeed vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* l=0.5u keeps the mirror gate area small, so the pmos bias wakes in a few ns
XMpref vbp vbp vdd vdd sg13_lv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMpup vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 55 fF decoupling
XCvbp vbp vdd cap_cmim w=6u l=6u

* linear port bias replica
* The 20k drop of about 0.35 V sets the headroom of the pmos tails.
XMrlsw xrtop pd vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRrl xrtop xlin vss rppd w=0.5u l=39u b=0
* one fifth of a linear device at one fifth of its current
XMrlp vbl vbl xlin vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
* 20 uA from vdet
XMrln vbl vdet xlinsw vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrlsw2 xlinsw pdb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrlpd vbl pd vdet vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 97 fF decoupling
XCvbl vbl vss cap_cmim w=8u l=8u

* switching port bias replica
* The 15k drop of about 0.3 V puts the switch sources above the sinks' saturation voltage.
XMrwp vbw vbp vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* two fifths of a switch at 20 uA, the density of a switch at balance
XMrwn vbw vbw xsw vss sg13_lv_nmos w=3.2u l=0.2u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u
XRrw xsw xswsw vss rppd w=0.5u l=28.8u b=0
XMrwsw xswsw pdb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrwpd vbw pd vdet vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 97 fF decoupling
XCvbw vbw vss cap_cmim w=8u l=8u

* output loads
* Pmos current sources under common-mode control give a high differential load.
* Power-down opens the supply path here and parks ctl at vdet, close to its working level, to shorten wake-up.
* wide so its drop stays near 20 mV at 420 uA
XMSsw vsrc pd vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u
* about 210 uA each
XMSp rawp ctl vsrc vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMSn rawn ctl vsrc vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* 40k each, common-mode sense
XRLp rawp vcm vss rppd w=0.5u l=77u b=0
XRLn rawn vcm vss rppd w=0.5u l=77u b=0

* negative conductance
* The cross-coupled pair cancels about half of the switches' output conductance.
* Its 24 uA tail comes from vdet, so the cancellation tracks the switch currents.
XMxp rawp rawn xtail vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMxn rawn rawp xtail vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMxt xtail vdet vss vss sg13_lv_nmos w=2.4u l=1u as=0.816p ad=0.816p ps=5.48u pd=5.48u

* common-mode reference, 0.6 vdd at 6 uA
XMrfsw vrtop pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRrft vrtop vref vss rppd w=0.5u l=80u b=0
XRrfb vref vss vss rppd w=0.5u l=120u b=0

* common-mode amplifier, 20 uA
* l=0.5u pair and mirror for a modest gain
XMo1 od vcm otail vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMo2 ctl vref otail vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMo3 od od vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo4 ctl od vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMot otail vdet otsw vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMotsw otsw pdb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMopd ctl pd vdet vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 220 fF sets the dominant pole of the common-mode loop
* The 20k sense impedance at vcm gives the second pole near 300 MHz.
XCctl ctl vdd cap_cmim w=12u l=12u

* cell a: switching port ip/in, linear port qp/qn
* Inputs are coupled through cap_cmim taps because the tanks sit at vdd.
* The nmos switches need a gate bias near 0.8 V and the pmos linear pair one near 0.35 V.
* In power-down every gate is held at vdet and every channel node falls to 0 V, so the switches
* stay inverted while the linear pair turns off, and the two changes cancel to within 2 fF per node.
* 123 fF, linear port
XClap qp lpa cap_cmim w=9u l=9u
XClan qn lna cap_cmim w=9u l=9u
* 152 fF, switching port
XCwap ip cwap cap_cmim w=10u l=10u
XCwan in cwan cap_cmim w=10u l=10u
* 520 ohm delays the switching drive to match the lag of the fold node
XRdap cwap wpa vss rppd w=1u l=2u b=0
XRdan cwan wna vss rppd w=1u l=2u b=0
* 10k gate bias
XRlap lpa vbl vss rppd w=0.5u l=19.2u b=0
XRlan lna vbl vss rppd w=0.5u l=19.2u b=0
XRwap wpa vbw vss rppd w=0.5u l=19.2u b=0
XRwan wna vbw vss rppd w=0.5u l=19.2u b=0
* 200 uA tail
XMta ta vbp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* linear pair, small so the fold node stays fast
XMlap spa lpa ta vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMlan sna lna ta vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 200 uA sinks, equal to the tail so no switch pair ever runs dry
XMkap spa vdet vss vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMkan sna vdet vss vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* W x L of 1.6 um2 for offset, W/L of 40 for sharp switching
XMsa1 rawp wpa spa vss sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMsa2 rawn wna spa vss sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMsa3 rawp wna sna vss sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMsa4 rawn wpa sna vss sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* cell b: switching port qp/qn, linear port ip/in
XClbp ip lpb cap_cmim w=9u l=9u
XClbn in lnb cap_cmim w=9u l=9u
XCwbp qp cwbp cap_cmim w=10u l=10u
XCwbn qn cwbn cap_cmim w=10u l=10u
XRdbp cwbp wpb vss rppd w=1u l=2u b=0
XRdbn cwbn wnb vss rppd w=1u l=2u b=0
XRlbp lpb vbl vss rppd w=0.5u l=19.2u b=0
XRlbn lnb vbl vss rppd w=0.5u l=19.2u b=0
XRwbp wpb vbw vss rppd w=0.5u l=19.2u b=0
XRwbn wnb vbw vss rppd w=0.5u l=19.2u b=0
XMtb tb vbp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMlbp spb lpb tb vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMlbn snb lnb tb vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMkbp spb vdet vss vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMkbn snb vdet vss vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMsb1 rawp wpb spb vss sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMsb2 rawn wnb spb vss sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMsb3 rawp wnb snb vss sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMsb4 rawn wpb snb vss sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* output filter
* The load node itself gives the first pole near 0.5 GHz, so one rppd section follows.
* smallest cmim, the load node is mostly device capacitance
XCrp rawp vss cap_cmim w=1.2u l=1.2u
XCrn rawn vss cap_cmim w=1.2u l=1.2u
* 5.2k and 31 fF
XRfp rawp outp vss rppd w=0.5u l=10u b=0
XRfn rawn outn vss rppd w=0.5u l=10u b=0
XCfp outp vss cap_cmim w=4.5u l=4.5u
XCfn outn vss cap_cmim w=4.5u l=4.5u

.ends quad_detector
