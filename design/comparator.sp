comparator decisions, speed and power-down current
.option method=gear reltol=1e-4
.param vdiff=0.5m vcm=0.68
Vdd vdd 0 {vdd}

* clock falls at 4 ns and every 8 ns after, the input flips at 22 ns
Vclk clks 0 pulse(0 {vdd} 0 100p 100p 3.9n 8n)
Rclk clks clk 50
Vpd pds 0 pwl(0 0 40n 0 40.1n {vdd})
Rpd pds pd 50

* detector-like sources: the output filter's 5.2k rppd and the wire load on each input
Vcm cm 0 {vcm}
Vp inp_s cm pwl(0 {vdiff} 22n {vdiff} 22.1n {-vdiff})
XRp inp_s inp 0 rppd w=0.5u l=10u b=0
XCp inp 0 cparasitic c=5f
XRn cm inn 0 rppd w=0.5u l=10u b=0
XCn inn 0 cparasitic c=5f

X1 inp inn clk pd out vdd 0 comparator
XM1 y out 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM2 y out vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

.control
tran 5p 56n
meas tran out_pos find v(out) at=19.5n
meas tran out_neg find v(out) at=35.5n
meas tran t_clk when v(clk)=0.6 fall=4
meas tran t_out when v(out)=0.6 fall=1 td=20n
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
