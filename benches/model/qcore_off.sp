qcore_off: admittance of each tank's side of the drawn core with its tails off
.option sparse
.param freq=5e9

Vdd vdd 0 {vdd}
Iref vdd iref_src dc 50u
Rref_par vdd iref_src 500k
Rref iref_src iref 1k
Cref iref 0 0.2p
Xbias iref vtail_core vtail_cpl vbase idet vdd 0 bias
* the detector's bias input
Ridet idet 0 10k
Ven en 0 0

* midscale code, half step off
Vd4 d4 0 {vdd}
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
Vhs hs 0 0

Vip ip 0 dc {vdd} ac 0.5 0
Vin in 0 dc {vdd} ac 0.5 180
Vqp qp 0 dc {vdd} ac 0 0
Vqn qn 0 dc {vdd} ac 0 180
Xqcore ip in qp qn vtail_core vtail_cpl vbase en d4 d3 d2 d1 d0 hs vdd 0 qcore

.control
ac lin 1 $freq $freq
let y = -(i(Vip) - i(Vin))/2/(v(ip) - v(in))
let g = real(y)
let b = imag(y)
echo "off_i_g = $&g"
echo "off_i_b = $&b"

alter @Vip[acmag] = 0
alter @Vin[acmag] = 0
alter @Vqp[acmag] = 0.5
alter @Vqn[acmag] = 0.5
ac lin 1 $freq $freq
let y = -(i(Vqp) - i(Vqn))/2/(v(qp) - v(qn))
let g = real(y)
let b = imag(y)
echo "off_q_g = $&g"
echo "off_q_b = $&b"
.endc
.end
