cal: berquadcal calibrating from enable, with the logic co-simulated
.include $ROOT/benches/harness.inc
.include $ROOT/cells/qcore.sp
.include $ROOT/cells/berquadcal.sp
* Trapezoidal steps of at most 4.5 ps hold the frequency within 0.07% of gear at 2 ps and reltol
* 1e-4 (5 ps gave 0.10%). Gear at 5 ps moved it by 0.5%, from its numerical damping. abstol of
* 1 nA, far under every working branch current, saves about 6% of the Newton iterations.
.option method=trap reltol=1e-3 abstol=1e-9 vntol=1e-5
.param asym=0 logic=0

Vdd vdd 0 {vdd}

* clock, reset and enable through their source impedances
* The operating point is the reset state with the bias settled, so enable follows the release
* of reset at once, as it may on silicon.
Vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 1n 0 1.1n {vdd})
Rrst rst_src rst_n 50
Ven en_src 0 pwl(0 0 1.5n 0 1.6n {vdd})
Ren en_src en 50

Xdut ip in qp qn iref en clk d4 d3 d2 d1 d0 hs pd chop hold cmp vdd 0 berquadcal
Xdoneload cal_done vddb 0 cmos_load

* test asymmetry
.if (asym > 0)
XCasym ip in cap_cmim w={side} l={side}
.elseif (asym < 0)
XCasym qp qn cap_cmim w={side} l={side}
.endif

* calibration logic
* An Icarus image runs once in a process, so the logic is left out of the noise run, which holds
* the code at midscale with the detector down, and enters at the reset before the transient.
* Its outputs read 0 at the operating point, so code bit 4 and the power-down, which are 1 in
* reset, leave the image inverted and are inverted back here.
.if (logic > 0)
Ain [clk rst_n en cmp] [clk_d rst_n_d en_d cmp_d] logic_in
Alogic [clk_d rst_n_d en_d cmp_d]
+ [code4_x code3_d code2_d code1_d code0_d cal_done_d det_pd_x half_en_d chop_d hold_d]
+ sar_cal_logic
Acode4_inv code4_x code4_d reset_inverter
Adet_pd_inv det_pd_x det_pd_d reset_inverter
.model reset_inverter d_inverter rise_delay=10p fall_delay=10p
Aout [code4_d code3_d code2_d code1_d code0_d cal_done_d det_pd_d half_en_d chop_d hold_d]
+ [d4 d3 d2 d1 d0 cal_done pd hs chop hold] logic_out
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=60p t_fall=60p
.model sar_cal_logic d_cosim simulation="ivlng" sim_args=["sar_cal.vvp"] delay=100p
.else
Rd4 d4 vdd 10k
Rd3 d3 0 10k
Rd2 d2 0 10k
Rd1 d1 0 10k
Rd0 d0 0 10k
Rdone cal_done 0 10k
Rpd pd vdd 10k
Rhs hs 0 10k
Rchop chop 0 10k
Rhold hold 0 10k
.endif

.control
* ngspice lowercases the whole .model card, quoted paths included, so the image is linked into
* the run folder and loaded from there by a plain name
shell ln -sf $ROOT/build/logic/sar_cal.vvp sar_cal.vvp

* The kick holds each draw for 100 ps, since every new draw is a breakpoint that restarts the
* step. Held draws carry sinc(0.5) = 0.637 of the density at 5 GHz, which the size makes up.
noise v(ip,in) IkickI lin 1 5e9 5e9
setplot noise1
let density = inoise_spectrum
let sigma = density*sqrt(0.5/100p)/0.6366
let density_pa = density*1e12
echo "kick_density_pa = $&density_pa"
set kick = $&sigma
alterparam logic = 1
reset
alter @IkickI[trrandom] = [ 2 100p 0 $kick 0 ]
alter @IkickQ[trrandom] = [ 2 100p 0 $kick 0 ]

save v(ip) v(in) v(qp) v(qn) v(en) v(pd) v(hs) v(cal_done) v(d4) v(d3) v(d2) v(d1) v(d0) v(vdd) i(Vdd)

* The kick only seeds the start-up, so it stops at 12 ns, past the start-up limit, and its
* breakpoints go with it. Holding it to the end moved the calibrated phase by under 0.001
* degrees and the frequency by 0.01% at slow_cold.
stop when time > 12n
tran 4.5p 138n 0 4.5p
alter @IkickI[trrandom] = [ 2 1 0 0 0 ]
alter @IkickQ[trrandom] = [ 2 1 0 0 0 ]
delete all
resume
set wr_singlescale
set wr_vecnames
wrdata cal.txt v(ip) v(in) v(qp) v(qn)
let supply_current = -i(Vdd)
wrdata control.txt v(vdd) supply_current v(en) v(pd) v(hs) v(cal_done) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
