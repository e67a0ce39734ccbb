berquadcal calibration logic co-simulated through XSPICE bridges

.option method=gear reltol=1e-4
.param null_code=21
.param en_delay=5n
.csparam null_code={null_code}

* Supply and boundary sources
Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
Rclk clk_src clk 50
Cclk clk 0 10f
Vrst rst_src 0 pwl(0 0 1n 0 1.1n {vdd})
Rrst rst_src rst_n 50
Crst rst_n 0 10f
Ven en_src 0 pwl(0 0 {en_delay} 0 {en_delay+100p} {vdd})
Ren en_src en 50
Cen en 0 10f

* Stand-in for the local driver of each logic output, with a kit capacitor as load
.subckt logic_buffer in out vdd vss
XMP1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMN1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMP2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMN2 out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XCL out vss cap_cmim w=5u l=5u
.ends

* Calibration logic
Alogic_in [clk rst_n en cmp] [clk_d rst_n_d en_d cmp_d] logic_in
Acal [clk_d rst_n_d en_d cmp_d]
+ [code4_x code3_d code2_d code1_d code0_d cal_done_d det_pd_x half_en_d chop_d hold_d]
+ sar_cal_logic
Acode4_inv code4_x code4_d reset_inverter
Adet_pd_inv det_pd_x det_pd_d reset_inverter
Acal_out [code4_d code3_d code2_d code1_d code0_d cal_done_d det_pd_d half_en_d chop_d hold_d]
+ [code4_drv code3_drv code2_drv code1_drv code0_drv cal_done_drv det_pd_drv half_en_drv chop_drv
+ hold_drv] logic_out
Xbuf_code4 code4_drv code4 vdd 0 logic_buffer
Xbuf_code3 code3_drv code3 vdd 0 logic_buffer
Xbuf_code2 code2_drv code2 vdd 0 logic_buffer
Xbuf_code1 code1_drv code1 vdd 0 logic_buffer
Xbuf_code0 code0_drv code0 vdd 0 logic_buffer
Xbuf_cal_done cal_done_drv cal_done vdd 0 logic_buffer
Xbuf_det_pd det_pd_drv det_pd vdd 0 logic_buffer
Xbuf_half_en half_en_drv half_en vdd 0 logic_buffer
Xbuf_chop chop_drv chop vdd 0 logic_buffer
Xbuf_hold hold_drv hold vdd 0 logic_buffer

.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=60p t_fall=60p
* The image's outputs read 0 at the operating point, so the two that are 1 in
* reset leave it inverted and are inverted back here. An Icarus image runs in
* one analysis of an ngspice process only, and a second one (an op before the
* transient, or a rerun after reset) sees no ports and leaves the outputs at 0.
.model reset_inverter d_inverter rise_delay=10p fall_delay=10p
.model sar_cal_logic d_cosim simulation="ivlng" sim_args=["sar_cal.vvp"] delay=100p

* Comparator stand-in
* The code is read back from the buffered outputs and compared with a null
* placed at null_code. The decision is taken at the falling clock edge and
* held, as the comparator latch does, and reaches the logic through a CMOS node.
Bdecide decide 0 V={vdd}*(0.5+0.5*tanh(8*(null_code+0.5-(16*v(code4)+8*v(code3)
+ +4*v(code2)+2*v(code1)+v(code0))/{vdd})))
Adecide_in [decide] [decide_d] logic_in
Aclk_bar clk_d clk_bar_d clock_inverter
Alatch decide_d clk_bar_d null null latch_d null comparator_latch
Alatch_out [latch_d] [cmp_drv] logic_out
Xbuf_cmp cmp_drv cmp vdd 0 logic_buffer

.model clock_inverter d_inverter rise_delay=20p fall_delay=20p
.model comparator_latch d_dff clk_delay=50p set_delay=50p reset_delay=50p ic=0
+ rise_delay=20p fall_delay=20p

.control
* ngspice lowercases the whole .model card, quoted paths included, so the
* image is linked into the run folder and loaded from there by a plain name.
shell ln -sf $ROOT/build/logic/sar_cal.vvp sar_cal.vvp
save v(vdd) v(clk) v(en) v(cal_done) v(det_pd) v(half_en) v(chop) v(hold) v(code4) v(code3)
+ v(code2) v(code1) v(code0)
tran 5p 150n 0 20p

* Defaults stay in place where a measurement fails.
let t_en = -1
let t_done = -1
let t_edge3 = -1
let t_edge5 = -1
let t_edge14 = -1
let t_edge16 = -1
let t_pd_fall = -1
let t_pd_rise = -1
let t_half_rise = -1
let t_half_fall = -1
let t_chop_first = -1
let t_chop_last = -1
let t_hold_first = -1
let t_hold_last = -1
let v_code4 = -1
let v_code3 = -1
let v_code2 = -1
let v_code1 = -1
let v_code0 = -1

meas tran vsupply avg v(vdd) from=1n to=2n
let vhalf = vsupply / 2
meas tran t_en when v(en)=$&vhalf rise=1
meas tran t_done when v(cal_done)=$&vhalf rise=1
meas tran t_edge3 when v(clk)=$&vhalf rise=3 td=$&t_en
meas tran t_edge5 when v(clk)=$&vhalf rise=5 td=$&t_en
meas tran t_edge14 when v(clk)=$&vhalf rise=14 td=$&t_en
meas tran t_edge16 when v(clk)=$&vhalf rise=16 td=$&t_en
meas tran t_pd_fall when v(det_pd)=$&vhalf fall=1 td=$&t_en
meas tran t_pd_rise when v(det_pd)=$&vhalf rise=1 td=$&t_pd_fall
meas tran t_half_rise when v(half_en)=$&vhalf rise=1 td=$&t_en
meas tran t_half_fall when v(half_en)=$&vhalf fall=1 td=$&t_half_rise
meas tran t_chop_first when v(chop)=$&vhalf rise=1 td=$&t_en
meas tran t_chop_last when v(chop)=$&vhalf fall=6 td=$&t_en
meas tran t_hold_first when v(hold)=$&vhalf rise=1 td=$&t_en
meas tran t_hold_last when v(hold)=$&vhalf fall=6 td=$&t_en
meas tran v_code4 find v(code4) at=148n
meas tran v_code3 find v(code3) at=148n
meas tran v_code2 find v(code2) at=148n
meas tran v_code1 find v(code1) at=148n
meas tran v_code0 find v(code0) at=148n

* Schedule
* Each output must follow its clock edge within 1 ns (bridges, logic and
* driver together).
let cal_done_ns = (t_done - t_en) * 1e9
let code_final = 16*(v_code4 gt vhalf) + 8*(v_code3 gt vhalf) + 4*(v_code2 gt vhalf)
+ + 2*(v_code1 gt vhalf) + (v_code0 gt vhalf)
let det_pd_fall_ns = (t_pd_fall - t_en) * 1e9
let det_pd_rise_ns = (t_pd_rise - t_en) * 1e9
let pd_fall_ok = (t_pd_fall gt t_edge3) & (t_pd_fall lt t_edge3 + 1e-9)
let pd_rise_ok = (t_pd_rise gt t_edge16) & (t_pd_rise lt t_edge16 + 1e-9)
let done_ok = (t_done gt t_edge16) & (t_done lt t_edge16 + 1e-9)
let half_ok = (abs(t_half_rise - t_pd_fall) lt 0.2e-9) & (t_half_fall gt t_edge14)
+ & (t_half_fall lt t_edge14 + 1e-9)
let chop_ok = (t_chop_first gt t_edge5) & (t_chop_first lt t_edge5 + 1e-9)
+ & (abs(t_chop_last - t_done) lt 0.2e-9) & (abs(t_hold_first - t_chop_first) lt 0.2e-9)
+ & (abs(t_hold_last - t_chop_last) lt 0.2e-9)
let measured = (t_en gt 0) & (t_done gt 0) & (t_edge16 gt 0) & (t_pd_rise gt 0) & (v_code0 ge 0)
+ & (t_chop_last gt 0) & (t_hold_last gt 0)
let schedule_ok = measured & pd_fall_ok & pd_rise_ok & done_ok & half_ok & chop_ok
let code_ok = abs(code_final - null_code) le 0.5

* Figures are printed only when every edge was found, so a logic image that
* failed to load leaves them missing rather than wrong.
if measured
  echo "cal_done_ns = $&cal_done_ns"
  echo "code_final = $&code_final"
  echo "det_pd_fall_ns = $&det_pd_fall_ns"
  echo "det_pd_rise_ns = $&det_pd_rise_ns"
end
echo "schedule_ok = $&schedule_ok"
echo "code_ok = $&code_ok"
.endc

.end
