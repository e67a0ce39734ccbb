core: berquadcal started from rest at midscale with the detector powered down
.include $ROOT/benches/harness.inc
.include $ROOT/cells/qcore.sp
.include $ROOT/cells/berquadcal.sp
* integration as in the cal bench, where its accuracy is shown
.option method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5
.param ten=1n force=0 asym=0

Vdd vdd 0 {vdd}

* enable, clock held low, code at 10000, half step off, detector and comparator down, chop and
* hold low
Ven en_src 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
Ren en_src en 50
Vclk clk_src 0 0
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
Vhs hs_src 0 0
Rhs hs_src hs 50
Vpd pd_src 0 {vdd}
Rpd pd_src pd 50
Vchop chop_src 0 0
Rchop chop_src chop 50
Vhold hold_src 0 0
Rhold hold_src hold 50

Xdut ip in qp qn iref en clk d4 d3 d2 d1 d0 hs pd chop hold cmp vdd 0 berquadcal
Xcmpload cmp vddb 0 cmos_load

* test asymmetry, off unless asym is set
.if (asym > 0)
XCasym ip in cap_cmim w={side} l={side}
.elseif (asym < 0)
XCasym qp qn cap_cmim w={side} l={side}
.endif

* wrong-rotation case, off unless force is set
* 1 mA at 5 GHz with Q leading I, from 0.2 ns to 5 ns after en, then released
BforceI ip in i = {force}*1m*sin(2*pi*5e9*time)*(time > {ten+0.2n})*(time < {ten+5n})
BforceQ qp qn i = {force}*1m*sin(2*pi*5e9*time + pi/2)*(time > {ten+0.2n})*(time < {ten+5n})

.control
noise v(ip,in) IkickI lin 1 5e9 5e9
setplot noise1
let density = inoise_spectrum
let sigma = density*sqrt(0.5/100p)/0.6366
let density_pa = density*1e12
echo "kick_density_pa = $&density_pa"
alter @IkickI[trrandom] = [ 2 100p 0 $&sigma 0 ]
alter @IkickQ[trrandom] = [ 2 100p 0 $&sigma 0 ]
setplot const

save v(ip) v(in) v(qp) v(qn)
* Inner nets by their flat names in qcore's extraction, which has no device of the schematic's
* names, so the tails are read by their voltages.
save v(xdut.xqcore.xcorei_e) v(xdut.xqcore.xcorei_s) v(xdut.xqcore.xcoreq_e) v(xdut.xqcore.xcoreq_s)
save v(xdut.xqcore.xcplqi_e1) v(xdut.xqcore.xcplqi_e2) v(xdut.xqcore.xcplqi_s1) v(xdut.xqcore.xcplqi_s2)
save v(xdut.xqcore.xcpliq_e1) v(xdut.xqcore.xcpliq_e2) v(xdut.xqcore.xcpliq_s1) v(xdut.xqcore.xcpliq_s2)
save v(xdut.xqcore.xcorei_bp) v(xdut.xqcore.xcorei_bn) v(xdut.xqcore.xcoreq_bp) v(xdut.xqcore.xcoreq_bn)
save v(xdut.vbase) v(vdd)
save v(xdut.xqcore.xbanki_xd3_a) v(xdut.xqcore.xbanki_xd3_b) v(xdut.xqcore.xbankq_xd4_a) v(xdut.xqcore.xbankq_xd4_b)
tran 5p 30n 0 5p

set wr_singlescale
set wr_vecnames
wrdata core.txt v(ip) v(in) v(qp) v(qn)
let vds_core = v(xdut.xqcore.xcorei_e) - v(xdut.xqcore.xcorei_s)
let vds_coreq = v(xdut.xqcore.xcoreq_e) - v(xdut.xqcore.xcoreq_s)
let vds_cpl = v(xdut.xqcore.xcplqi_e1) - v(xdut.xqcore.xcplqi_s1)
let switch_core = v(xdut.xqcore.xcorei_s)
let emitter_cpl1 = v(xdut.xqcore.xcplqi_e1)
let emitter_cpl2 = v(xdut.xqcore.xcplqi_e2)
let emitter_cpl3 = v(xdut.xqcore.xcpliq_e1)
let emitter_cpl4 = v(xdut.xqcore.xcpliq_e2)
wrdata tails.txt vds_core vds_coreq vds_cpl switch_core emitter_cpl1 emitter_cpl2 emitter_cpl3 emitter_cpl4

* core base-collector junctions, vbase below vdd, off trim sub-units of both banks
let vbc_i1 = v(xdut.xqcore.xcorei_bp) - v(ip)
let vbc_i2 = v(xdut.xqcore.xcorei_bn) - v(in)
let vbc_q1 = v(xdut.xqcore.xcoreq_bp) - v(qp)
let vbc_q2 = v(xdut.xqcore.xcoreq_bn) - v(qn)
let vbase_drop = v(vdd) - v(xdut.vbase)
let trim_i_a = v(xdut.xqcore.xbanki_xd3_a)
let trim_i_b = v(xdut.xqcore.xbanki_xd3_b)
let trim_q_a = v(xdut.xqcore.xbankq_xd4_a)
let trim_q_b = v(xdut.xqcore.xbankq_xd4_b)
wrdata junctions.txt vbc_i1 vbc_i2 vbc_q1 vbc_q2 vbase_drop trim_i_a trim_i_b trim_q_a trim_q_b
let ten_ns = 1
echo "enable_at_ns = $&ten_ns"
.endc
.end
