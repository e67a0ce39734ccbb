logic: the calibration logic co-simulated against the Verilog-A model of the tanks
.control
set num_threads=1
pre_osdi $ROOT/build/model/qvco.osdi
.endc

.param vdd=1.2
.param asym=0.02 offset_deg=0
* trim step as a fraction of c_i (1.67 fF over the 0.666 pF differential tank at tt)
.param lsb=0.0025
.param k_detector=1.2 f_pole=0.5g r_pole=1k
.param c_pole={1/(2*3.14159265*f_pole*r_pole)}

.include $ROOT/benches/qvco_tt.inc

* clock, reset and enable through their source impedances
* Reset spans the first clock edge, which is the one that resets the two-state Verilator image.
* Enable lands between edges, as it may on silicon.
Vclk clk_src 0 pulse(0 {vdd} 4n 50p 50p 3.95n 8n)
Rclk clk_src clk 50
Cclk clk 0 20f
Vrst rst_src 0 pwl(0 0 6n 0 6.05n {vdd})
Rrst rst_src rst_n 50
Crst rst_n 0 20f
Ven en_src 0 pwl(0 0 9n 0 9.05n {vdd})
Ren en_src en 50
Cen en 0 20f

* calibration logic
Alogic_in [clk rst_n en cmp] [clk_d rst_n_d en_d cmp_d] logic_in
Alogic [clk_d rst_n_d en_d cmp_d]
+ [code4_d code3_d code2_d code1_d code0_d cal_done_d det_pd_d half_en_d] sar_cal_logic
Alogic_out [code4_d code3_d code2_d code1_d code0_d cal_done_d det_pd_d half_en_d]
+ [code4 code3 code2 code1 code0 cal_done det_pd half_en] logic_out
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=30p t_fall=30p
.model sar_cal_logic d_cosim simulation="./sar_cal_vl.so" delay=100p

* trim of tank I
* The bank on I adds code steps, the reference on Q holds 15.5 and half_en adds half a step on Q.
Btrim trim 0 V={asym} + {lsb}*((16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)
+ - 0.5*v(half_en))/{vdd} - 15.5)
Ntank trim amp_i amp_q lead qvco_tt
.ic v(amp_i)=0.02 v(amp_q)=0.02 v(lead)=1.5708

* detector with its offset, and two poles
* The power-down collapses the input and the output to exactly zero, so no stale charge on the
* poles can reach a decision while det_pd is high.
Bdetector detector_in 0 V={k_detector}*(v(lead) - 1.5707963 + {offset_deg}*3.14159265/180)
+ *(1 - v(det_pd)/{vdd})
Rpole1 detector_in pole1 {r_pole}
Cpole1 pole1 0 {c_pole}
Bbuffer pole1_buffered 0 V=v(pole1)
Rpole2 pole1_buffered pole2 {r_pole}
Cpole2 pole2 0 {c_pole}
Bdetector_out detector 0 V=v(pole2)*(1 - v(det_pd)/{vdd})

* clocked comparator
* A zero input resolves low, so a detector in power-down always reads as too much capacitance.
Acomparator_in [detector] [detector_d] comparator_threshold
Alatch detector_d clk_d null null latch_d null strongarm
Acomparator_out [latch_d] [cmp] logic_out
.model comparator_threshold adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model strongarm d_dff clk_delay=80p set_delay=80p reset_delay=80p ic=0
+ rise_delay=20p fall_delay=20p
Ccmp cmp 0 10f

.control
save time v(clk) v(en) v(cal_done) v(det_pd) v(half_en) v(code4) v(code3) v(code2) v(code1)
+ v(code0) v(cmp) v(detector) v(lead) v(trim) v(amp_i) v(amp_q)
tran 20p 170n 0 50p uic
set wr_singlescale
set wr_vecnames
wrdata logic.txt v(clk) v(en) v(cal_done) v(det_pd) v(half_en) v(code4) v(code3) v(code2)
+ v(code1) v(code0) v(cmp) v(detector) v(lead) v(trim)
.endc
.end
