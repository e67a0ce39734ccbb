* comparator: sampling front end and StrongARM with SR latch, evaluating after each falling clk edge
.subckt comparator inp inn clk pd hold out vdd vss

* sampling capacitors, 38 fF each
* While hold is low the StrongARM inputs sit at vref and the capacitors follow the inputs. Once
* hold rises they float, so the StrongARM sees how far inp - inn has moved since. The capacitor
* from inp lands on the StrongARM's negative side, so out is high when inp - inn has fallen.
* Against about 70 fF of StrongARM gate only a third of the step arrives, but larger capacitors
* load the detector output while hold is low and slowed its settling in phase A (64 fF gave
* 3.0 ns to 63% of a step at slow_cold against 2.5 ns with 38 fF, schematic, design/ngrun.py).
XCsp inp gn cap_cmim w=5u l=5u
XCsn inn gp cap_cmim w=5u l=5u

* input reset switches, closed while hold is low
XMhn1 holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhp1 holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMhn2 holdd holdb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhp2 holdd holdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrpn gp holdb vref vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrpp gp holdd vref vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrnn gn holdb vref vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrnp gn holdd vref vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input reference, 0.6 vdd at 12 uA, on in power-down too so that it is settled at wake-up
XRvt vdd vref vss rppd w=0.5u l=80u b=0
XRvb vref vss vss rppd w=0.5u l=120u b=0
XCvref vref vss cap_cmim w=12u l=12u

* clock gate and drivers
* The stage evaluates for about 1.5 ns after each falling clk edge, until the delayed and inverted
* copy of clk (dl) rises, and precharges for the rest of the cycle. The SR latch holds the decision.
* Precharging at the rising edge instead kicked the floating inputs by about 0.3 V just as hold
* opened the reset switches (slow_cold, schematic, design/ngrun.py). pd holds the stage in precharge after calibration.
* da = nor(clk, pd), so the delay line stands still in power-down while the clock runs
XMd1 da clk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd0 da pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd2 da clk xd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd9 xd pd vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRd da db vss rppd w=0.5u l=50u b=0
XCd db vss cap_cmim w=5.5u l=5.5u
XMd3 dc db vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd4 dc db vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd5 dl dc vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd6 dl dc vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ckn = nor(clk, pd, dl)
XMg1 ckn clk x1 vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMg2 x1 pd x2 vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMg5 x2 dl vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMg3 ckn clk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMg4 ckn pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMg6 ckn dl vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMb1 ckb ckn vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMb2 ckb ckn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMb3 ck ckb vss vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMb4 ck ckb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.4u pd=5.4u

* input pair and tail
* 5 um2 per input device, no larger since its gate capacitance divides the sampled step
XMtail tail ck vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XMin1 di1 gp tail vss sg13_lv_nmos w=5u l=1u ng=2 as=1.7p ad=0.85p ps=11.36u pd=5.68u
XMin2 di2 gn tail vss sg13_lv_nmos w=5u l=1u ng=2 as=1.7p ad=0.85p ps=11.36u pd=5.68u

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
* outn falls when gp is above gn, which sets the latch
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
