* quad_detector design bench

.param fosc=5e9 amp=0.25 phi1=85 phi2=95 tstep=10n tramp=20p
.param pd0=0 pd1=0 tpd=5n aci=0 acq=0

* supply, with the detector current on its own branch
Vsup vdd 0 {vdd}
Vidd vdd vdd_det 0

* bias current, as the bias block sources it
Idet vdd idet 50u

* tanks at vdd, I leading Q by phi1 and by phi2 after tstep
Bip sip 0 V = {vdd} + {amp}*sin(2*pi*{fosc}*time + pi/180*({phi1} + ({phi2}-{phi1})*min(max((time-{tstep})/{tramp},0),1)))
Bin sin 0 V = {vdd} - {amp}*sin(2*pi*{fosc}*time + pi/180*({phi1} + ({phi2}-{phi1})*min(max((time-{tstep})/{tramp},0),1)))
Bqp sqp 0 V = {vdd} + {amp}*sin(2*pi*{fosc}*time)
Bqn sqn 0 V = {vdd} - {amp}*sin(2*pi*{fosc}*time)

* differential small-signal drive for the input capacitance
Vacip aip sip dc 0 ac {aci}
Vacin ain sin dc 0 ac {aci} 180
Vacqp aqp sqp dc 0 ac {acq}
Vacqn aqn sqn dc 0 ac {acq} 180

* tank source impedance, about 100 ohm and 100 fF
XRsip aip tip 0 rppd w=2u l=0.7u b=0
XRsin ain tin 0 rppd w=2u l=0.7u b=0
XRsqp aqp tqp 0 rppd w=2u l=0.7u b=0
XRsqn aqn tqn 0 rppd w=2u l=0.7u b=0
XCtip tip 0 cap_cmim w=8u l=8u
XCtin tin 0 cap_cmim w=8u l=8u
XCtqp tqp 0 cap_cmim w=8u l=8u
XCtqn tqn 0 cap_cmim w=8u l=8u

* ammeters at the detector inputs
Vmip tip ip 0
Vmin tin in 0
Vmqp tqp qp 0
Vmqn tqn qn 0

* power-down from the logic, 100 ps edge
Vpd pd 0 dc {pd0*vdd} pwl(0 {pd0*vdd} {tpd} {pd0*vdd} {tpd+100p} {pd1*vdd})

XDUT ip in qp qn outp outn pd idet vdd_det 0 quad_detector

* comparator input pair stand-in
XMcmpp vdd outp 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcmpn vdd outn 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.option method=gear reltol=1e-4

.control
let omega = 2*pi*5e9

* input capacitance at 5 GHz, on (pd low) and powered down
save i(vmip) i(vmin) i(vmqp) i(vmqn) v(ip) v(in) v(qp) v(qn)
alterparam amp = 0
foreach state 0 1
  alterparam pd0 = $state
  alterparam pd1 = $state
  alterparam aci = 1
  alterparam acq = 0
  reset
  ac lin 1 5e9 5e9
  let cip = imag(i(vmip)/v(ip))/omega*1e15
  let cin = imag(i(vmin)/v(in))/omega*1e15
  alterparam aci = 0
  alterparam acq = 1
  reset
  ac lin 1 5e9 5e9
  let cqp = imag(i(vmqp)/v(qp))/omega*1e15
  let cqn = imag(i(vmqn)/v(qn))/omega*1e15
  set cip_$state = $&ac1.cip
  set cin_$state = $&ac1.cin
  set cqp_$state = $&cqp
  set cqn_$state = $&cqn
  destroy all
end

* phase step from 85 to 95 degrees at 10 ns, typical then weak swing
save v(outp) v(outn) i(vidd)
alterparam aci = 0
alterparam acq = 0
alterparam pd0 = 0
alterparam pd1 = 0
foreach swing 0.25 0.15
  alterparam amp = $swing
  reset
  tran 2p 20n 0 2p
  let vd = v(outp) - v(outn)
  let vc = (v(outp) + v(outn))/2
  meas tran vlow avg vd from=7n to=10n
  meas tran vhigh avg vd from=17n to=20n
  meas tran vcm avg vc from=17n to=20n
  meas tran idd avg i(vidd) from=17n to=20n
  let err = abs(vd - vhigh) - 0.05*abs(vhigh - vlow)
  meas tran tlast when err=0 cross=last
  let gain = (vhigh - vlow)/(10*pi/180)
  let settle = (tlast - 10n)*1e9
  let idd_ma = idd*1e3
  set gain_$swing = $&gain
  set vcm_$swing = $&vcm
  set settle_$swing = $&settle
  set idd_$swing = $&idd_ma
  destroy all
end

* powered down, then woken at 5 ns with I leading Q by 95 degrees
alterparam amp = 0.25
alterparam phi1 = 95
alterparam phi2 = 95
alterparam pd0 = 1
alterparam pd1 = 0
reset
tran 2p 60n 0 2p
let vd = v(outp) - v(outn)
meas tran ioff avg i(vidd) from=1n to=4.5n
meas tran vfinal avg vd from=55n to=60n
let err = abs(vd - vfinal) - 0.05*abs(vfinal)
meas tran twake when err=0 cross=last
let idd_off_ua = ioff*1e6
let wake = (twake - 5.05n)*1e9

echo gain_v_per_rad = $gain_0.25
echo gain_weak_v_per_rad = $gain_0.15
echo vout_cm = $vcm_0.25
echo vout_cm_weak = $vcm_0.15
echo settle_ns = $settle_0.25
echo settle_weak_ns = $settle_0.15
echo wake_ns = $&wake
echo idd_on_ma = $idd_0.25
echo idd_off_ua = $&idd_off_ua
echo cin_on_ip_ff = $cip_0
echo cin_on_in_ff = $cin_0
echo cin_on_qp_ff = $cqp_0
echo cin_on_qn_ff = $cqn_0
echo cin_off_ip_ff = $cip_1
echo cin_off_in_ff = $cin_1
echo cin_off_qp_ff = $cqp_1
echo cin_off_qn_ff = $cqn_1
.endc

.end
