quad_detector design bench: gain, settling, power-down current, wake-up and the bias disturbance
.include $ROOT/cells/bias.sp
.include $ROOT/cells/comparator.sp
.option method=gear reltol=1e-4
.param fosc=5e9 amp=0.15 phi1=85 phi2=95 tstep=16n tramp=20p
.param tdown=28n tup=80n
.csparam amp_typ=0.25

* supplies, with the detector and comparator on their own ammeter
Vdd vdd 0 {vdd}
Vdet vdd vdd_det 0

* reference current into the real bias block, which sources idet
Iref vdd iref_src dc 50u
Rref_par vdd iref_src 500k
Rref iref_src iref 1k
Cref iref 0 0.2p
Xbias iref vtail_core vtail_cpl vbase idet vdd 0 bias

* tanks at vdd, I leading Q by phi1 and then by phi2
Bip sip 0 V = {vdd} + {amp}*sin(2*pi*{fosc}*time + pi/180*({phi1} + ({phi2}-{phi1})*min(max((time-{tstep})/{tramp},0),1)))
Bin sin 0 V = {vdd} - {amp}*sin(2*pi*{fosc}*time + pi/180*({phi1} + ({phi2}-{phi1})*min(max((time-{tstep})/{tramp},0),1)))
Bqp sqp 0 V = {vdd} + {amp}*sin(2*pi*{fosc}*time)
Bqn sqn 0 V = {vdd} - {amp}*sin(2*pi*{fosc}*time)
XRsip sip ip 0 rppd w=2u l=0.7u b=0
XRsin sin in 0 rppd w=2u l=0.7u b=0
XRsqp sqp qp 0 rppd w=2u l=0.7u b=0
XRsqn sqn qn 0 rppd w=2u l=0.7u b=0

* power-down from the logic, 100 ps edges
Vpd pd_src 0 pwl(0 0 {tdown} 0 {tdown+100p} {vdd} {tup} {vdd} {tup+100p} 0)
Rpd pd_src pd 50

Xdet ip in qp qn detp detn pd idet vdd_det 0 quad_detector
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 3.9n 8n)
Rclk clk_src clk 50
Xcmp detp detn clk pd cmp vdd_det 0 comparator
XMl1 cmpb cmp 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMl2 cmpb cmp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
save v(detp) v(detn) i(vdet) v(idet) v(xdet.vdet) v(xbias.pgate) v(vtail_core) v(xdet.xcore.vbw) v(xdet.ctl)

* gain and settling, weak swing and then typical swing
foreach swing 0.15 0.25
  alterparam amp = $swing
  alterparam tdown = 100n
  reset
  tran 2p 28n 0 2p
  let vd = v(detp) - v(detn)
  meas tran vlow avg vd from=11.8n to=11.95n
  meas tran vfirst avg vd from=19.8n to=19.95n
  meas tran vhigh avg vd from=27.8n to=27.95n
  let gain = (vhigh - vlow)/(10*pi/180)
  let residue = 100*(vhigh - vfirst)/(vhigh - vlow)
  set gain_$swing = "$&gain"
  set residue_$swing = "$&residue"
  destroy all
end

* on at 95 degrees, down at 28 ns, up again at 80 ns
alterparam amp = 0.15
alterparam phi1 = 95
alterparam tdown = 28n
reset
tran 2p 112n 0 2p
let vd = v(detp) - v(detn)
meas tran vfinal avg vd from=107.8n to=107.95n
meas tran ioff avg i(vdet) from=70n to=80n
meas tran pgate_on avg v(xbias.pgate) from=20n to=28n
meas tran pgate_min min v(xbias.pgate) from=28n to=112n
meas tran pgate_max max v(xbias.pgate) from=28n to=112n
meas tran tail_on avg v(vtail_core) from=20n to=28n
meas tran tail_min min v(vtail_core) from=28n to=112n
meas tran tail_max max v(vtail_core) from=28n to=112n
meas tran idet_on avg v(idet) from=20n to=28n
meas tran idet_min min v(idet) from=28n to=112n
meas tran idet_max max v(idet) from=28n to=112n
meas tran vbw_on avg v(xdet.xcore.vbw) from=20n to=28n
meas tran vbw_off avg v(xdet.xcore.vbw) from=75n to=80n
meas tran ctl_on avg v(xdet.ctl) from=20n to=28n
meas tran ctl_off avg v(xdet.ctl) from=75n to=80n
let err = abs(vd - vfinal) - 0.05*abs(vfinal)
meas tran twake when err=0 cross=last from=80n to=107.95n
let wake_ns = (twake - 80.05n)*1e9
let idd_off_ua = ioff*1e6
let pgate_dip_mv = 1e3*max(abs(pgate_min - pgate_on), abs(pgate_max - pgate_on))
let tail_dip_mv = 1e3*max(abs(tail_min - tail_on), abs(tail_max - tail_on))
let idet_step_mv = 1e3*max(abs(idet_min - idet_on), abs(idet_max - idet_on))
let vbw_park_mv = 1e3*(vbw_off - vbw_on)
let ctl_park_mv = 1e3*(ctl_off - ctl_on)

echo "gain_v_per_rad = $gain_0.15"
echo "gain_typical_v_per_rad = $gain_0.25"
echo "residue_first_decision_pct = $residue_0.15"
echo "residue_typical_pct = $residue_0.25"
echo "wake_ns = $&wake_ns"
echo "idd_off_ua = $&idd_off_ua"
echo "pgate_excursion_mv = $&pgate_dip_mv"
echo "vtail_core_excursion_mv = $&tail_dip_mv"
echo "idet_excursion_mv = $&idet_step_mv"
echo "vbw_park_offset_mv = $&vbw_park_mv"
echo "ctl_park_offset_mv = $&ctl_park_mv"
.endc

.end
