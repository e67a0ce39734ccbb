qcore_drive: first-harmonic currents of the drawn core with one tank driven at a time
.option method=gear reltol=1e-4
.param amp=0.5 freq=5e9 enable=1 drive_i=1 drive_q=0

Vdd vdd 0 {vdd}
Iref vdd iref_src dc 50u
Rref_par vdd iref_src 500k
Rref iref_src iref 1k
Cref iref 0 0.2p
Xbias iref vtail_core vtail_cpl vbase idet vdd 0 bias
* the detector's bias input
Ridet idet 0 10k
Ven en_src 0 {enable*vdd}
Ren en_src en 50

* midscale code, half step off
Vd4 d4 0 {vdd}
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
Vhs hs 0 0

* tank voltages around the inductors' centre taps at vdd, the undriven tank held there
Vip ip 0 sin({vdd} {amp*drive_i/2} {freq} 0 0 0)
Vin in 0 sin({vdd} {amp*drive_i/2} {freq} 0 0 180)
Vqp qp 0 sin({vdd} {amp*drive_q/2} {freq} 0 0 0)
Vqn qn 0 sin({vdd} {amp*drive_q/2} {freq} 0 0 180)
Xqcore ip in qp qn vtail_core vtail_cpl vbase en d4 d3 d2 d1 d0 hs vdd 0 qcore

.control
set wr_singlescale
set wr_vecnames
* Steps of 2 ps, 100 to a 5 GHz period. Against 1 ps steps the card's values moved by under 0.1%
* at tt, at two thirds of the CPU time.
foreach level $amplitudes
  alterparam amp=$level
  reset
  tran 2p $stop 0 2p
  let vip = v(ip)
  let vin = v(in)
  let vqp = v(qp)
  let vqn = v(qn)
  let iip = -i(Vip)
  let iin = -i(Vin)
  let iqp = -i(Vqp)
  let iqn = -i(Vqn)
  wrdata qcore_$level vip vin vqp vqn iip iin iqp iqn
  destroy all
end
.endc
.end
