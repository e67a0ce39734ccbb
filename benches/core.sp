core: berquadcal started from rest at midscale with the detector powered down
.include $ROOT/benches/harness.inc
.include $ROOT/cells/qcore.sp
.include $ROOT/cells/berquadcal.sp
.option method=gear reltol=1e-4
.param ten=1n force=0

Vdd vdd 0 {vdd}

* enable, clock held low, code at 10000, half step off, detector and comparator down
Ven en_src 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
Ren en_src en 50
Vclk clk_src 0 0
Rclk clk_src clk 50
Vd4 d4_src 0 {vdd}
Rd4 d4_src d4 50
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
Vhs hs 0 0
Vpd pd_src 0 {vdd}
Rpd pd_src pd 50

Xdut ip in qp qn iref en clk d4 d3 d2 d1 d0 hs pd cmp vdd 0 berquadcal
Xcmpload cmp vddb 0 cmos_load

* wrong-rotation case, off unless force is set
* 1 mA at 5 GHz with Q leading I, from 0.2 ns to 5 ns after en, then released
BforceI ip in i = {force}*1m*sin(2*pi*5e9*time)*(time > {ten+0.2n})*(time < {ten+5n})
BforceQ qp qn i = {force}*1m*sin(2*pi*5e9*time + pi/2)*(time > {ten+0.2n})*(time < {ten+5n})

.control
noise v(ip,in) IkickI lin 1 5e9 5e9
setplot noise1
let density = inoise_spectrum
let sigma = density*sqrt(0.5/10p)
let density_pa = density*1e12
echo "kick_density_pa = $&density_pa"
alter @IkickI[trrandom] = [ 2 10p 0 $&sigma 0 ]
alter @IkickQ[trrandom] = [ 2 10p 0 $&sigma 0 ]
setplot const

save v(ip) v(in) v(qp) v(qn)
save v(xdut.xqcore.xcorei.e) v(xdut.xqcore.xcorei.s) v(xdut.xqcore.xcoreq.e) v(xdut.xqcore.xcoreq.s)
save v(xdut.xqcore.xcplqi.e1) v(xdut.xqcore.xcplqi.e2) v(xdut.xqcore.xcplqi.s1) v(xdut.xqcore.xcplqi.s2)
save v(xdut.xqcore.xcpliq.e1) v(xdut.xqcore.xcpliq.e2) v(xdut.xqcore.xcpliq.s1) v(xdut.xqcore.xcpliq.s2)
save @n.xdut.xqcore.xcorei.xmtail.nsg13_lv_nmos[ids] @n.xdut.xqcore.xcoreq.xmtail.nsg13_lv_nmos[ids]
save @n.xdut.xqcore.xcplqi.xmt1.nsg13_lv_nmos[ids] @n.xdut.xqcore.xcpliq.xmt1.nsg13_lv_nmos[ids]
save @n.xdut.xqcore.xcorei.xmtail.nsg13_lv_nmos[vdss] @n.xdut.xqcore.xcplqi.xmt1.nsg13_lv_nmos[vdss]
tran 2p 30n 0 2p

set wr_singlescale
set wr_vecnames
wrdata core.txt v(ip) v(in) v(qp) v(qn)
let tail_i = @n.xdut.xqcore.xcorei.xmtail.nsg13_lv_nmos[ids]
let tail_q = @n.xdut.xqcore.xcoreq.xmtail.nsg13_lv_nmos[ids]
let cpl_qi = @n.xdut.xqcore.xcplqi.xmt1.nsg13_lv_nmos[ids]
let cpl_iq = @n.xdut.xqcore.xcpliq.xmt1.nsg13_lv_nmos[ids]
let vds_core = v(xdut.xqcore.xcorei.e) - v(xdut.xqcore.xcorei.s)
let vds_coreq = v(xdut.xqcore.xcoreq.e) - v(xdut.xqcore.xcoreq.s)
let vds_cpl = v(xdut.xqcore.xcplqi.e1) - v(xdut.xqcore.xcplqi.s1)
let vdss_core = @n.xdut.xqcore.xcorei.xmtail.nsg13_lv_nmos[vdss]
let vdss_cpl = @n.xdut.xqcore.xcplqi.xmt1.nsg13_lv_nmos[vdss]
let switch_core = v(xdut.xqcore.xcorei.s)
let emitter_cpl1 = v(xdut.xqcore.xcplqi.e1)
let emitter_cpl2 = v(xdut.xqcore.xcplqi.e2)
let emitter_cpl3 = v(xdut.xqcore.xcpliq.e1)
let emitter_cpl4 = v(xdut.xqcore.xcpliq.e2)
wrdata tails.txt tail_i tail_q cpl_qi cpl_iq vds_core vds_coreq vds_cpl vdss_core vdss_cpl switch_core emitter_cpl1 emitter_cpl2 emitter_cpl3 emitter_cpl4
let ten_ns = 1
echo "enable_at_ns = $&ten_ns"
.endc
.end
