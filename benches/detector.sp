detector: gain at the weak swing with the comparator load, and the common-mode loop's phase margin
.option method=gear reltol=1e-4
.param fosc=5e9 amp=0.15 phi1=85 phi2=95 tstep=16n tramp=20p
.csparam dphi={phi2-phi1}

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

* detector as in quad_detector, with the common-mode loop opened by a Middlebrook probe
* The deck includes the detector's file itself, since it instantiates the two halves and not
* quad_detector. Vinj and Iinj carry AC only, so the transient sees the closed loop.
.include $ROOT/cells/quad_detector.sp
Vpd pd_src 0 0
Rpd pd_src pd 50
Xcore ip in qp qn detp detn pd pdb idet vdet ctl vcm vdd_det 0 quad_detector_core
Xcmfb vcm ctl_amp pd pdb vdet idet vdd_det 0 quad_detector_cmfb
Vinj ctl ctl_amp dc 0 ac 0
Iinj 0 ctl dc 0 ac 0

* comparator, clocked at 125 MHz as in the circuit, with a gate on its output
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 3.9n 8n)
Rclk clk_src clk 50
Xcmp detp detn clk pd cmp vdd 0 comparator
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
* loop gain by double injection, T = (Tv Ti - 1)/(Tv + Ti + 2)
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

* phase step from phi1 to phi2 at 16 ns, on a rising clock edge as the code moves
* Levels are read just before the comparator fires on the falling edges at 12, 20 and 28 ns.
* Settling counts until the output stays within 5% of the step, comparator kicks included.
save v(detp) v(detn) i(vdet)
tran 2p 28n 0 2p
let vd = v(detp) - v(detn)
let vc = (v(detp) + v(detn))/2
meas tran vlow avg vd from=11.8n to=11.95n
meas tran vfirst avg vd from=19.8n to=19.95n
meas tran vhigh avg vd from=27.8n to=27.95n
meas tran vout_cm avg vc from=20n to=28n
meas tran idd_on avg i(vdet) from=20n to=28n
let gain_v_per_rad = (vhigh - vlow)/(dphi*pi/180)
let residue_pct = 100*(vhigh - vfirst)/(vhigh - vlow)
let err = abs(vd - vhigh) - 0.05*abs(vhigh - vlow)
meas tran tsettle when err=0 cross=last from=16n to=27.95n
let settle_ns = (tsettle - 16n)*1e9
let vlow_mv = vlow*1e3
let idd_on_ma = idd_on*1e3
echo "gain_v_per_rad = $&gain_v_per_rad"
echo "vout_diff_phi1_mv = $&vlow_mv"
echo "vout_cm = $&vout_cm"
echo "settle_ns = $&settle_ns"
echo "residue_first_decision_pct = $&residue_pct"
echo "idd_on_ma = $&idd_on_ma"
.endc
.end
