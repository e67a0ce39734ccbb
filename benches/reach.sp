reach: trim bank on tank I against the reference bank on tank Q, on qcore alone
* Each tank is driven differentially at 5 GHz with the other held at AC ground, both at vdd DC as
* through the inductors' centre taps. The cores and coupling pairs are disabled and biased as the
* bias block would hold them. Capacitances are differential, across each tank.
.option method=gear reltol=1e-4
.param vbase_drop=0.06 vtail=0.55

Vdd vdd 0 {vdd}

* tank nodes: the measuring sources, half the drive on each side
Vip ip 0 dc {vdd} ac 0.5
Vin in 0 dc {vdd} ac 0.5 180
Vqp qp 0 dc {vdd} ac 0
Vqn qn 0 dc {vdd} ac 0 180

* bias lines through the bias block's source resistance and decoupling
Vbase vbase_src 0 {vdd-vbase_drop}
Rbase vbase_src vbase 500
Cbase vbase 0 1p
Vtc vtc_src 0 {vtail}
Rtc vtc_src vtail_core 500
Ctc vtail_core 0 5p
Vtp vtp_src 0 {vtail}
Rtp vtp_src vtail_cpl 500
Ctp vtail_cpl 0 3p

* cores and coupling pairs off, half step off, code set by the control loop below
Ven en_src 0 0
Ren en_src en 50
Vhs hs_src 0 0
Rhs hs_src hs 50
Vd4 d4_src 0 0
Rd4 d4_src d4 50
Vd3 d3_src 0 0
Rd3 d3_src d3 50
Vd2 d2_src 0 0
Rd2 d2_src d2 50
Vd1 d1_src 0 0
Rd1 d1_src d1 50
Vd0 d0_src 0 0
Rd0 d0_src d0 50

Xdut ip in qp qn vtail_core vtail_cpl vbase en d4 d3 d2 d1 d0 hs vdd 0 qcore

* the tank inductor alone, for the capacitance that tunes it to 5 GHz
Vlp lp 0 dc 0 ac 0.5
Vln ln 0 dc 0 ac 0.5 180
Xind lp ln 0 tank_inductor

.control
let w = 2*pi*5e9
let c = vector(5)
op
let c[4] = v(vdd)

* the tank inductor's own capacitance at 5 GHz
ac lin 1 5e9 5e9
let c[3] = 1/(w*imag(1/((i(Vln) - i(Vlp))/2)))

* every code of tank I, half step off
* Each analysis opens a new plot, so the loop's vectors live in the const plot and the loop
* returns to it after each run.
setplot const
let supply = c[4]
let codes = vector(32)
let k = 0
while k < 32
  let level4 = floor(k/16)*supply
  let level3 = floor(k/8 - 2*floor(k/16))*supply
  let level2 = floor(k/4 - 2*floor(k/8))*supply
  let level1 = floor(k/2 - 2*floor(k/4))*supply
  let level0 = (k - 2*floor(k/2))*supply
  alter Vd4 dc = $&level4
  alter Vd3 dc = $&level3
  alter Vd2 dc = $&level2
  alter Vd1 dc = $&level1
  alter Vd0 dc = $&level0
  ac lin 1 5e9 5e9
  let codes[k] = imag((i(Vin) - i(Vip))/2)/w
  setplot const
  let k = k + 1
end
let c[0] = codes[0]
let c[1] = codes[31]

* the reference bank, tank Q driven and tank I at AC ground
alter @Vip[acmag] = 0
alter @Vin[acmag] = 0
alter @Vqp[acmag] = 0.5
alter @Vqn[acmag] = 0.5
ac lin 1 5e9 5e9
let c[2] = imag((i(Vqn) - i(Vqp))/2)/w

* the reference bank's switched half step, against the mean step of tank I
let supply = c[4]
alter Vhs dc = $&supply
ac lin 1 5e9 5e9
let half = imag((i(Vqn) - i(Vqp))/2)/w - c[2]

let down = 100*(c[2] - c[0])/c[3]
let up = 100*(c[1] - c[2])/c[3]
let reach = down
if up < down
  let reach = up
end
let ff = c*1e15
let c_i_low = ff[0]
let c_i_high = ff[1]
let c_q = ff[2]
let c_tank = ff[3]
echo "c_i_00000_ff = $&c_i_low"
echo "c_i_11111_ff = $&c_i_high"
echo "c_q_reference_ff = $&c_q"
echo "c_tank_ff = $&c_tank"
echo "reach_down_pct = $&down"
echo "reach_up_pct = $&up"
echo "reach_pct = $&reach"

* each code's capacitance and its step against the mean step (LSB) of the whole range
let lsb = (codes[31] - codes[0])/31
let dnl_max = 0
let k = 0
while k < 32
  let value = codes[k]*1e15
  set code = "$&k"
  if k < 10
    set code = "0$&k"
  end
  echo "c_i_code_{$code}_ff = $&value"
  if k < 31
    let dnl = (codes[k+1] - codes[k])/lsb - 1
    if abs(dnl) > abs(dnl_max)
      let dnl_max = dnl
    end
  end
  let k = k + 1
end
let lsb_ff = lsb*1e15
let dnl_max_lsb = abs(dnl_max)
echo "lsb_ff = $&lsb_ff"
echo "dnl_signed_lsb = $&dnl_max"
echo "dnl_max_lsb = $&dnl_max_lsb"
let half_step_lsb = half/lsb
echo "half_step_lsb = $&half_step_lsb"
.endc
.end
