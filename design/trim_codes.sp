trim bank capacitance at every code
.option method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vp p 0 dc {vdd} ac 1
Vn n 0 dc {vdd}
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
Vhf hf 0 0
Vhs hs 0 0
X1 p n d4 d3 d2 d1 d0 hf hs vdd 0 trim_bank
.control
let c = vector(34)
let q = vector(34)
let code = 0
while code < 32
  let b4 = floor(code/16)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  alter Vd4 dc = $&b4*1.2
  alter Vd3 dc = $&b3*1.2
  alter Vd2 dc = $&b2*1.2
  alter Vd1 dc = $&b1*1.2
  alter Vd0 dc = $&b0*1.2
  ac lin 1 5e9 5e9
  let y = -i(Vp)
  let c[code] = imag(y)/(2*pi*5e9)
  let q[code] = imag(y)/real(y)
  destroy ac1
  let code = code + 1
end
alter Vd4 dc = 0
alter Vd3 dc = 0
alter Vd2 dc = 0
alter Vd1 dc = 0
alter Vd0 dc = 0
alter Vhf dc = 1.2
ac lin 1 5e9 5e9
let c[32] = imag(-i(Vp))/(2*pi*5e9)
alter Vhf dc = 0
alter Vhs dc = 1.2
ac lin 1 5e9 5e9
let c[33] = imag(-i(Vp))/(2*pi*5e9)
let code = 0
while code < 32
  let cc = c[code]*1e15
  echo "c_code$&code = $&cc"
  let code = code + 1
end
let lsb = (c[31]-c[0])/31*1e15
let hf = (c[32]-c[0])*1e15
let hs = (c[33]-c[0])*1e15
let mid = (c[16]-c[15])*1e15
let qmin = q[31]
echo "lsb_ff = $&lsb"
echo "midscale_step_ff = $&mid"
echo "half_fixed_ff = $&hf"
echo "half_switched_ff = $&hs"
echo "q_at_full_code = $&qmin"
.endc
.end
