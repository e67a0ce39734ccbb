comparator decisions, speed and power-down current
.option method=gear reltol=1e-4
.param vdiff=0.5m vcm=0.68
Vdd vdd 0 {vdd}

* clock falls at 6 + 8k ns, hold high from 10 to 18 ns and from 26 to 34 ns as in phase B
Vclk clks 0 pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
Rclk clks clk 50
Vhold holds 0 pulse(0 {vdd} 10.12n 60p 60p 7.94n 16n)
Rhold holds hold 50
Vpd pds 0 pwl(0 0 40n 0 40.1n {vdd})
Rpd pds pd 50

* detector-like sources: the output filter's 5.2k rppd and the wire load on each input
* inp - inn falls by vdiff at 11 ns and rises by vdiff at 27 ns, each while hold is high, which
* the stage must read as a high and then a low decision at 14 and 30 ns.
Vcm cm 0 {vcm}
Vp inp_s cm pwl(0 0 11n 0 11.1n {-vdiff} 20n {-vdiff} 20.1n 0 27n 0 27.1n {vdiff})
XRp inp_s inp 0 rppd w=0.5u l=10u b=0
XCp inp 0 cparasitic c=5f
XRn cm inn 0 rppd w=0.5u l=10u b=0
XCn inn 0 cparasitic c=5f

X1 inp inn clk pd hold out vdd 0 comparator
XM1 y out 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM2 y out vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

.control
tran 5p 56n
meas tran out_pos find v(out) at=17.5n
meas tran out_neg find v(out) at=33.5n
meas tran t_clk when v(clk)=0.6 fall=4
* The StrongARM decides when the lower of its two outputs falls through half the supply. out
* itself may already hold the same level from the ignored decision before.
let lower = (v(x1.outp) + v(x1.outn) - abs(v(x1.outp) - v(x1.outn)))/2
meas tran t_out when lower=0.6 fall=1 td=30n
meas tran idd_off avg i(Vdd) from=50n to=56n
let decides_pos = out_pos gt 0.6
let decides_neg = out_neg lt 0.6
let delay_ps = (t_out - t_clk)*1e12
let idd_off_ua = -idd_off*1e6
echo "decides_pos = $&decides_pos"
echo "decides_neg = $&decides_neg"
echo "delay_ps = $&delay_ps"
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
