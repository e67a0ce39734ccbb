* comparator: StrongARM with SR latch, evaluating while clk is low
.subckt comparator inp inn clk pd out vdd vss

* clock gate and drivers
* The stage fires on the falling clk edge, half a cycle after the logic moves the code, and pd
* holds it in precharge so it draws nothing after calibration.
XMg1 ckn clk x1 vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMg2 x1 pd vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMg3 ckn clk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMg4 ckn pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMb1 ckb ckn vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMb2 ckb ckn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMb3 ck ckb vss vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMb4 ck ckb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.4u pd=5.4u

* input pair and tail
* 5 um2 per input device, no larger since its gate capacitance loads the detector output
* The whole stage measured 4.4 mV at 1 sigma at tt over 30 seeds (make offsets, schematic).
XMtail tail ck vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XMin1 di1 inp tail vss sg13_lv_nmos w=5u l=1u ng=2 as=1.7p ad=0.85p ps=11.36u pd=5.68u
XMin2 di2 inn tail vss sg13_lv_nmos w=5u l=1u ng=2 as=1.7p ad=0.85p ps=11.36u pd=5.68u

* regenerative latch
* l=0.3u for matching, since the latch's own offset adds to the input pair's
XMn3 outn outp di1 vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMn4 outp outn di2 vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMp3 outn outp vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMp4 outp outn vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u

* precharge of outputs and internal nodes
XMr1 outn ck vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMr2 outp ck vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMr3 di1 ck vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMr4 di2 ck vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* isolating inverters
* Each StrongARM output sees one inverter gate whatever the latch holds. Driving the latch gates
* directly loaded the two sides by state and left about 2 mV of hysteresis.
XMi1 set outn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMi2 set outn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMi3 rst outp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMi4 rst outp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* SR latch of nor gates
* outn falls when inp is above inn, which sets the latch
XMs1 q rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMs2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMs3 q qb s1 vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMs4 s1 rst vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMs5 qb set vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMs6 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMs7 qb q s2 vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMs8 s2 set vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* output buffer
XMo1 out qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMo2 out qb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
.ends comparator
