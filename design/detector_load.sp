detector load: weaker tank swing with the detector on, and after it powers down
.include $ROOT/benches/harness.inc
.include $ROOT/cells/qcore.sp
.include $ROOT/cells/berquadcal.sp
.option method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5
.param ten=1n tdown=60n tend=100n half=1
.csparam tdown={tdown}
.csparam tend={tend}

Vdd vdd 0 {vdd}

* enable, clock, midscale code, half step as set
Ven en_src 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
Ren en_src en 50
Vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
Rclk clk_src clk 50
Vd4 d4_src 0 {vdd}
Rd4 d4_src d4 50
Vd3 d3_src 0 0
Rd3 d3_src d3 50
Vd2 d2_src 0 0
Rd2 d2_src d2 50
Vd1 d1_src 0 0
Rd1 d1_src d1 50
Vd0 d0_src 0 0
Rd0 d0_src d0 50
Vhs hs_src 0 {half*vdd}
Rhs hs_src hs 50

* detector on from the start, down at tdown
Vpd pd_src 0 pwl(0 0 {tdown} 0 {tdown+60p} {vdd})
Rpd pd_src pd 50
Vchop chop_src 0 0
Rchop chop_src chop 50
Vhold hold_src 0 0
Rhold hold_src hold 50

Xdut ip in qp qn iref en clk d4 d3 d2 d1 d0 hs pd chop hold cmp vdd 0 berquadcal
Xcmpload cmp vddb 0 cmos_load

.control
noise v(ip,in) IkickI lin 1 5e9 5e9
setplot noise1
let sigma = inoise_spectrum*sqrt(0.5/100p)/0.6366
alter @IkickI[trrandom] = [ 2 100p 0 $&sigma 0 ]
alter @IkickQ[trrandom] = [ 2 100p 0 $&sigma 0 ]
setplot const

save v(ip) v(in) v(qp) v(qn)
tran 5p $&tend 0 5p

* Vpp from the rms over many cycles, so the step grid does not clip the peaks
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let on_from = tdown - 6n
let off_from = tdown + 4n
let late_from = tend - 10n
meas tran i_on rms vi from=$&on_from to=$&tdown
meas tran q_on rms vq from=$&on_from to=$&tdown
meas tran i_off rms vi from=$&off_from to=$&tend
meas tran q_off rms vq from=$&off_from to=$&tend
meas tran i_late rms vi from=$&late_from to=$&tend
meas tran q_late rms vq from=$&late_from to=$&tend
let swing_on = 2*sqrt(2)*min(i_on, q_on)
let swing_off = 2*sqrt(2)*min(i_off, q_off)
let swing_late = 2*sqrt(2)*min(i_late, q_late)
let change_pct = 100*(swing_off - swing_on)/swing_on
let change_late_pct = 100*(swing_late - swing_on)/swing_on
let vpp_i_on = 2*sqrt(2)*i_on
let vpp_q_on = 2*sqrt(2)*q_on
let vpp_i_off = 2*sqrt(2)*i_off
let vpp_q_off = 2*sqrt(2)*q_off
echo "vpp_i_on = $&vpp_i_on"
echo "vpp_q_on = $&vpp_q_on"
echo "vpp_i_off = $&vpp_i_off"
echo "vpp_q_off = $&vpp_q_off"
echo "swing_on_vpp = $&swing_on"
echo "swing_off_vpp = $&swing_off"
echo "swing_change_pct = $&change_pct"
echo "swing_change_late_pct = $&change_late_pct"
.endc
.end
