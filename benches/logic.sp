logic: the calibration logic co-simulated against the Verilog-A model of the tanks
.control
set num_threads=1
pre_osdi $ROOT/build/model/qvco.osdi
.endc

.param vdd=1.2
.param asym=0.02 offset_deg=0 cancelled_deg=0 settle_tau=1.2n
.param residue=0.03 drift_deg=0.739 wake_tau=10n
* trim step as a fraction of c_i (1.67 fF over the 0.666 pF differential tank at tt)
.param lsb=0.0025
.param track_c=1p track_tau=10p

.include $ROOT/benches/qvco_tt.inc

* clock, reset and enable through their source impedances, timed as in the cal bench
* The Verilator image is two-state and starts at 0, so its first clock edge, with the
* synchroniser still clear, is the one that resets the sequencer.
Vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
Rclk clk_src clk 50
Cclk clk 0 20f
Vrst rst_src 0 pwl(0 0 1n 0 1.1n {vdd})
Rrst rst_src rst_n 50
Crst rst_n 0 20f
Ven en_src 0 pwl(0 0 1.5n 0 1.6n {vdd})
Ren en_src en 50
Cen en 0 20f

* calibration logic
Alogic_in [clk rst_n en cmp] [clk_d rst_n_d en_d cmp_d] logic_in
Alogic [clk_d rst_n_d en_d cmp_d]
+ [code4_d code3_d code2_d code1_d code0_d cal_done_d det_pd_d half_en_d chop_d hold_d]
+ sar_cal_logic
Alogic_out [code4_d code3_d code2_d code1_d code0_d cal_done_d det_pd_d half_en_d chop_d hold_d]
+ [code4 code3 code2 code1 code0 cal_done det_pd half_en chop hold] logic_out
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=30p t_fall=30p
.model sar_cal_logic d_cosim simulation="./sar_cal_vl.so" delay=100p

* trim of tank I
* The bank on I adds code steps, the reference on Q holds 15.5 and half_en adds half a step on Q.
Btrim trim 0 V={asym} + {lsb}*((16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)
+ - 0.5*v(half_en))/{vdd} - 15.5)
Ntank trim amp_i amp_q lead qvco_tt
.ic v(amp_i)=0.02 v(amp_q)=0.02 v(lead)=1.5708

* detector
* Its output is in radians of input phase, one volt each. The offset ahead of the linear port
* turns with the chop state and the cancelled one does not. Power-down collapses the output.
Bdetector target 0 V=((1 - 2*v(chop)/{vdd})*(v(lead) - {pi/2} + {offset_deg*pi/180})
+ + {cancelled_deg*pi/180})*(1 - v(det_pd)/{vdd})
Rsettle target detector 1k
Csettle detector 0 {settle_tau/1k}

* correlated double sampling
* The series capacitors take the detector output at the end of phase A, and the comparator input
* carries the difference through phase B. Its inputs are tied to the reference in phase A.
Bsample 0 sample I={track_c/track_tau}*(v(detector) - v(sample))*(1 - v(hold)/{vdd})
Csample sample 0 {track_c}

* residue
* A share of the previous trial's difference is still on the comparator input at the decision.
* It is taken at the end of each phase B and handed on through phase A, so that phase B sees the
* previous trial's value.
Bend_b 0 end_b I={track_c/track_tau}*(v(detector) - v(sample) - v(end_b))*v(hold)/{vdd}
Cend_b end_b 0 {track_c}
Bprevious 0 previous I={track_c/track_tau}*(v(end_b) - v(previous))*(1 - v(hold)/{vdd})
Cprevious previous 0 {track_c}
Bdifference difference 0 V=v(hold)/{vdd}*((1 - {residue})*(v(detector) - v(sample))
+ + {residue}*v(previous))

* wake-up drift
* wake is 1 while the detector is down and decays with wake_tau once it is up.
Bwake 0 wake I={track_c}*(v(det_pd)/{vdd} - v(wake))*(v(det_pd) > {vdd/2} ? 1/{track_tau} : 1/{wake_tau})
Cwake wake 0 {track_c}
.ic v(wake)=1

* comparator input noise, one draw for each clock cycle
Vnoise noise 0 pwl(0 0)

* clocked comparator
* decide is in degrees of input phase, positive while the code is too low. The latch fires at
* every falling clock edge and holds its decision for a cycle.
Bdecide decide 0 V=-v(difference)/2*{180/pi} + v(noise) + {drift_deg}*v(wake)
Acomparator_in [decide] [decide_d] comparator_threshold
Aclock_bar clk_d clk_bar_d clock_inverter
Alatch decide_d clk_bar_d null null latch_d null strongarm
Acomparator_out [latch_d] [cmp] logic_out
.model comparator_threshold adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model clock_inverter d_inverter rise_delay=20p fall_delay=20p
.model strongarm d_dff clk_delay=80p set_delay=80p reset_delay=80p ic=0
+ rise_delay=20p fall_delay=20p
Ccmp cmp 0 10f

.control
save time v(clk) v(en) v(cal_done) v(det_pd) v(half_en) v(chop) v(hold) v(code4) v(code3)
+ v(code2) v(code1) v(code0) v(cmp) v(decide) v(lead)
tran 20p 140n 0 100p uic
set wr_singlescale
set wr_vecnames
wrdata logic.txt v(clk) v(en) v(cal_done) v(det_pd) v(half_en) v(chop) v(hold) v(code4)
+ v(code3) v(code2) v(code1) v(code0) v(cmp) v(decide) v(lead)
.endc
.end
