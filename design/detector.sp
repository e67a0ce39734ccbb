quad_detector design bench: gain at two swings, supply current on and off, and the bias disturbance
.include $ROOT/cells/bias.sp
.include $ROOT/cells/comparator.sp
.option method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5
.param fosc=5e9 amp=0.15 phi1=85 phi2=95 tstep=42.05n
.param tdown=1u tup=1u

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
Bip sip 0 V = {vdd} + {amp}*sin(2*pi*{fosc}*time + pi/180*({phi1} + ({phi2}-{phi1})*(time > {tstep})))
Bin sin 0 V = {vdd} - {amp}*sin(2*pi*{fosc}*time + pi/180*({phi1} + ({phi2}-{phi1})*(time > {tstep})))
Bqp sqp 0 V = {vdd} + {amp}*sin(2*pi*{fosc}*time)
Bqn sqn 0 V = {vdd} - {amp}*sin(2*pi*{fosc}*time)
XRsip sip ip 0 rppd w=2u l=0.7u b=0
XRsin sin in 0 rppd w=2u l=0.7u b=0
XRsqp sqp qp 0 rppd w=2u l=0.7u b=0
XRsqn sqn qn 0 rppd w=2u l=0.7u b=0

* clock and the logic's outputs as in benches/detector.sp, pd falling at 2 ns and rising at tdown
Vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
Rclk clk_src clk 50
Vpd pd_src 0 pwl(0 {vdd} 2.12n {vdd} 2.18n 0 {tdown} 0 {tdown+60p} {vdd})
Rpd pd_src pd 50
Vchop chop_src 0 pulse(0 {vdd} 18.12n 60p 60p 7.94n 16n)
Rchop chop_src chop 50
Vhold hold_src 0 pulse(0 {vdd} 18.12n 60p 60p 7.94n 16n)
Rhold hold_src hold 50

Xdet ip in qp qn detp detn pd chop idet vdd_det 0 quad_detector
Xcmp detp detn clk pd hold cmp vdd_det 0 comparator
XMl1 cmpb cmp 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMl2 cmpb cmp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
save v(detp) v(detn) i(vdet) v(idet) v(xbias.pgate) v(vtail_core)

* gain in chop state 0 at the end of phase A, weak swing and then typical swing
* The phase steps at the start of the 42 ns trial, so the readings at the end of the phase A
* before it and of the second after it see 32 and 24 ns of their phase. The sign-off bench
* reads the settled gain.
foreach swing 0.15 0.25
  alterparam amp = $swing
  reset
  tran 10p 66n 0 10p
  let vd = v(detp) - v(detn)
  meas tran vlow avg vd from=33.7n to=33.9n
  meas tran vhigh avg vd from=65.7n to=65.9n
  let gain = (vhigh - vlow)/(10*pi/180)
  set gain_$swing = "$&gain"
  destroy all
end

* on from 2 ns, down at 60 ns, the bias block's lines watched throughout
alterparam amp = 0.15
alterparam tdown = 60n
reset
tran 10p 100n 0 10p
meas tran ion avg i(vdet) from=50n to=58n
meas tran ioff avg i(vdet) from=90n to=100n
meas tran pgate_off avg v(xbias.pgate) from=1n to=2n
meas tran pgate_min min v(xbias.pgate) from=2n to=100n
meas tran pgate_max max v(xbias.pgate) from=2n to=100n
meas tran tail_off avg v(vtail_core) from=1n to=2n
meas tran tail_min min v(vtail_core) from=2n to=100n
meas tran tail_max max v(vtail_core) from=2n to=100n
meas tran idet_off avg v(idet) from=1n to=2n
meas tran idet_min min v(idet) from=2n to=100n
meas tran idet_max max v(idet) from=2n to=100n
let idd_on_ma = ion*1e3
let idd_off_ua = ioff*1e6
let pgate_dip_mv = 1e3*max(abs(pgate_min - pgate_off), abs(pgate_max - pgate_off))
let tail_dip_mv = 1e3*max(abs(tail_min - tail_off), abs(tail_max - tail_off))
let idet_step_mv = 1e3*max(abs(idet_min - idet_off), abs(idet_max - idet_off))

echo "gain_v_per_rad = $gain_0.15"
echo "gain_typical_v_per_rad = $gain_0.25"
echo "idd_on_ma = $&idd_on_ma"
echo "idd_off_ua = $&idd_off_ua"
echo "pgate_excursion_mv = $&pgate_dip_mv"
echo "vtail_core_excursion_mv = $&tail_dip_mv"
echo "idet_excursion_mv = $&idet_step_mv"
.endc

.end
