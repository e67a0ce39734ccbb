detector: gain, common-mode margin, phase-step residue and wake-up at the search's own instants
.option method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5
.param fosc=5e9 amp=0.15 phi1=89 phi2=91 tstep=218.05n tramp=20p
.csparam step_deg={phi2-phi1}
.csparam supply={vdd}

Vdd vdd 0 {vdd}
Vdet vdd vdd_det 0

* reference current into the real bias block, which sources idet
Iref vdd iref_src dc 50u
Rref_par vdd iref_src 500k
Rref iref_src iref 1k
Cref iref 0 0.2p
Xbias iref vtail_core vtail_cpl vbase idet vdd 0 bias

* tanks at vdd, 0.6 Vpp differential each, I leading Q by phi1 and then by phi2
Bip sip 0 V = {vdd} + {amp}*sin(2*pi*{fosc}*time + pi/180*({phi1} + ({phi2}-{phi1})*min(max((time-{tstep})/{tramp},0),1)))
Bin sin 0 V = {vdd} - {amp}*sin(2*pi*{fosc}*time + pi/180*({phi1} + ({phi2}-{phi1})*min(max((time-{tstep})/{tramp},0),1)))
Bqp sqp 0 V = {vdd} + {amp}*sin(2*pi*{fosc}*time)
Bqn sqn 0 V = {vdd} - {amp}*sin(2*pi*{fosc}*time)

* tank source impedance, about 100 ohm
XRsip sip ip 0 rppd w=2u l=0.7u b=0
XRsin sin in 0 rppd w=2u l=0.7u b=0
XRsqp sqp qp 0 rppd w=2u l=0.7u b=0
XRsqn sqn qn 0 rppd w=2u l=0.7u b=0

* clock and the logic's outputs
* Rising clock edges at 2 + 8k ns as in the cal bench. The logic moves its outputs about 120 ps
* after an edge with 60 ps ramps, as the cal bench's bridges do. pd falls at the 2 ns edge (the
* cal bench's 18 ns edge), chop and hold rise at the start of each phase B (18, 34, ... ns) and
* fall at the start of each phase A, and the code would move at 218 ns, where the phase steps.
Vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
Rclk clk_src clk 50
Vpd pd_src 0 dc 0 pwl(0 {vdd} 2.12n {vdd} 2.18n 0)
Rpd pd_src pd 50
Vchop chop_src 0 pulse(0 {vdd} 18.12n 60p 60p 7.94n 16n)
Rchop chop_src chop 50
Vhold hold_src 0 pulse(0 {vdd} 18.12n 60p 60p 7.94n 16n)
Rhold hold_src hold 50

* detector as in quad_detector, with the common-mode loop opened by a Middlebrook probe
* The deck includes the detector's file itself, since it instantiates the two halves and not
* quad_detector. Vinj and Iinj carry AC only, so the transient sees the closed loop.
.include $ROOT/cells/quad_detector.sp
Xcore ip in qp qn detp detn pd pdb chop idet ctl vcm vcmref vdd_det 0 quad_detector_core
Xcmfb vcm ctl_amp vcmref pd pdb idet vdd_det 0 quad_detector_cmfb
Vinj ctl ctl_amp dc 0 ac 0
Iinj 0 ctl dc 0 ac 0

* comparator with a gate on its output
Xcmp detp detn clk pd hold cmp vdd_det 0 comparator
XMl1 cmpb cmp 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMl2 cmpb cmp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads as in berquadcal
XWdi1 ip 0 cparasitic c=10f
XWdi2 in 0 cparasitic c=10f
XWdi3 qp 0 cparasitic c=10f
XWdi4 qn 0 cparasitic c=10f
XWdo1 detp 0 cparasitic c=5f
XWdo2 detn 0 cparasitic c=5f

.control
* loop gain by double injection, T = (Tv Ti - 1)/(Tv + Ti + 2), detector on
alter vpd dc = 0
save v(ctl) v(ctl_amp) i(vinj)
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 1e4 1e10
let tv = -v(ctl_amp)/v(ctl)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1e4 1e10
let ti = i(vinj)/(1 - i(vinj))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac cm_ugf when loop_db=0 fall=1
meas ac cm_phase_at_ugf find loop_deg at=cm_ugf
let cm_dc_gain_db = loop_db[0]
let cm_dc_sign = real(loop[0])
let cm_phase_margin_deg = 180 + cm_phase_at_ugf
let cm_ugf_mhz = cm_ugf/1e6
if cm_dc_sign lt 0
  echo "error: common-mode loop is positive feedback at DC"
  let cm_phase_margin_deg = -999
end
echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_dc_gain_db = $&cm_dc_gain_db"
destroy all

* transient from power-down, the phase stepping from phi1 to phi2 at 218 ns
* The comparator fires on the falling clock edges at 6 + 8k ns, and the logic uses the one in
* each phase B, at 22 + 16k ns. Each level is the mean over the 5 GHz period that ends 50 ps
* before an edge, so the comparator has not yet begun to evaluate.
* Steps of 20 ps, 10 to a 5 GHz period. Every figure is a ratio of readings taken at the same
* point of the clock and of the 5 GHz period, which the clock holds fixed. Against 10 ps steps the
* gain reads 1.4 to 2.2% lower at slow_cold and fast_hot and the wake-up within 0.006 degrees, at
* half the CPU time.
save v(detp) v(detn) v(xcmp.gp) v(xcmp.gn) i(vdet) v(cmp)
tran 20p 422.1n 0 20p
let vin = v(xcmp.gp) - v(xcmp.gn)
let vout = v(detp) - v(detn)
meas tran wake avg vin from=21.75n to=21.95n
meas tran before avg vin from=213.75n to=213.95n
meas tran first avg vin from=229.75n to=229.95n
meas tran after avg vin from=421.75n to=421.95n
meas tran out_before avg vout from=209.75n to=209.95n
meas tran out_after avg vout from=417.75n to=417.95n
meas tran idd_on avg i(vdet) from=406n to=422n
meas tran cmp_before find v(cmp) at=217.9n
meas tran cmp_after find v(cmp) at=409.9n
let gain_v_per_rad = (out_after - out_before)/(step_deg*pi/180)
let slope_mv_per_deg = 1e3*(after - before)/step_deg
* residue and wake-up as magnitudes, since an overshoot is as bad as a shortfall
let residue_signed_pct = 100*(after - first)/(after - before)
let wakeup_signed_deg = (wake - before)/(after - before)*step_deg
let residue_pct = abs(residue_signed_pct)
let wakeup_deg = abs(wakeup_signed_deg)
let idd_on_ma = idd_on*1e3
let decides_low = cmp_before lt 0.5*supply
let decides_high = cmp_after gt 0.5*supply
echo "gain_v_per_rad = $&gain_v_per_rad"
echo "slope_mv_per_deg = $&slope_mv_per_deg"
echo "residue_pct = $&residue_pct"
echo "residue_signed_pct = $&residue_signed_pct"
echo "wakeup_deg = $&wakeup_deg"
echo "wakeup_signed_deg = $&wakeup_signed_deg"
echo "idd_on_ma = $&idd_on_ma"
echo "decides_low = $&decides_low"
echo "decides_high = $&decides_high"
.endc
.end
