* Quadrature phase detector: two folded Gilbert cells with swapped ports
.subckt quad_detector ip in qp qn outp outn pd vdet vdd vss

* local power-down buffers
XMinv1n pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMinv1p pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMinv2n pdl pdb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMinv2p pdl pdb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pmos mirror reference
XMfeed nfeed vdet vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMfeedsw vbp pdb nfeed vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpref vbp vbp vdd vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMpup vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCvbp vbp vdd cap_cmim w=11.5u l=11.5u

* linear port bias replica
XMrlsw xrtop pd vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRrl xrtop xlin vss rppd w=0.5u l=39u b=0
XMrlp vbl vbl xlin vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMrln vbl vdet vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCvbl vbl vss cap_cmim w=11.5u l=11.5u

* switching port bias replica
XMrwp vbw vbp vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMrwn vbw vbw xsw vss sg13_lv_nmos w=1.6u l=0.4u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u
XRrw xsw xswsw vss rppd w=0.5u l=28.8u b=0
XMrwsw xswsw pdb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrwpd vbw pd vdet vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCvbw vbw vss cap_cmim w=11.5u l=11.5u

* cascode bias replica
XMrcp vbc vbp vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMrcn vbc vbc xcas vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XRrc xcas xcassw vss rppd w=0.5u l=64u b=0
XMrcsw xcassw pdb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrcpd vbc pd vdet vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCvbc vbc vss cap_cmim w=11.5u l=11.5u

* output cascodes
XMcp rawp vbc dp vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMcn rawn vbc dn vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* shared loads
XMload vload pd vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
XMSp rawp vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMSn rawn vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMLp rawp vcm vload vdd sg13_lv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMLn rawn vcm vload vdd sg13_lv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XRLp rawp vcm vss rppd w=0.5u l=154u b=0
XRLn rawn vcm vss rppd w=0.5u l=154u b=0

* cell a: switching port ip/in, linear port qp/qn
XClap qp lpa cap_cmim w=5.7u l=5.7u
XClan qn lna cap_cmim w=5.7u l=5.7u
XCwap ip cwap cap_cmim w=6.3u l=6.3u
XCwan in cwan cap_cmim w=6.3u l=6.3u
XRdap cwap wpa vss rppd w=1u l=2u b=0
XRdan cwan wna vss rppd w=1u l=2u b=0
XRlap lpa vbl vss rppd w=0.5u l=19.2u b=0
XRlan lna vbl vss rppd w=0.5u l=19.2u b=0
XRwap wpa vbw vss rppd w=0.5u l=19.2u b=0
XRwan wna vbw vss rppd w=0.5u l=19.2u b=0
XMta ta vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMlap spa lpa ta vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMlan sna lna ta vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMkap spa vdet vss vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMkan sna vdet vss vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMsa1 dp wpa spa vss sg13_lv_nmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMsa2 dn wna spa vss sg13_lv_nmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMsa3 dp wna sna vss sg13_lv_nmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMsa4 dn wpa sna vss sg13_lv_nmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMzap pdl wpa pdl vss sg13_lv_nmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMzan pdl wna pdl vss sg13_lv_nmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMyap pdl lpa pdl vdd sg13_lv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMyan pdl lna pdl vdd sg13_lv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cell b: switching port qp/qn, linear port ip/in
XClbp ip lpb cap_cmim w=5.7u l=5.7u
XClbn in lnb cap_cmim w=5.7u l=5.7u
XCwbp qp cwbp cap_cmim w=6.3u l=6.3u
XCwbn qn cwbn cap_cmim w=6.3u l=6.3u
XRdbp cwbp wpb vss rppd w=1u l=2u b=0
XRdbn cwbn wnb vss rppd w=1u l=2u b=0
XRlbp lpb vbl vss rppd w=0.5u l=19.2u b=0
XRlbn lnb vbl vss rppd w=0.5u l=19.2u b=0
XRwbp wpb vbw vss rppd w=0.5u l=19.2u b=0
XRwbn wnb vbw vss rppd w=0.5u l=19.2u b=0
XMtb tb vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMlbp spb lpb tb vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMlbn snb lnb tb vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMkbp spb vdet vss vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMkbn snb vdet vss vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMsb1 dp wpb spb vss sg13_lv_nmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMsb2 dn wnb spb vss sg13_lv_nmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMsb3 dp wnb snb vss sg13_lv_nmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMsb4 dn wpb snb vss sg13_lv_nmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMzbp pdl wpb pdl vss sg13_lv_nmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMzbn pdl wnb pdl vss sg13_lv_nmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMybp pdl lpb pdl vdd sg13_lv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMybn pdl lnb pdl vdd sg13_lv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u


* output filter
XRf1p rawp midp vss rppd w=0.5u l=7.7u b=0
XRf1n rawn midn vss rppd w=0.5u l=7.7u b=0
XCf1p midp vss cap_cmim w=7.2u l=7.2u
XCf1n midn vss cap_cmim w=7.2u l=7.2u
XRf2p midp outp vss rppd w=0.5u l=15.4u b=0
XRf2n midn outn vss rppd w=0.5u l=15.4u b=0
XCf2p outp vss cap_cmim w=5.1u l=5.1u
XCf2n outn vss cap_cmim w=5.1u l=5.1u
.ends quad_detector
