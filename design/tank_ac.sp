tank resonance and capacitance at midscale, cores disabled
.include $ROOT/cells/qcore.sp
.include $ROOT/cells/berquadcal.sp
Vdd vdd 0 {vdd}
Iref vdd iref dc 50u
Ven en 0 0
Vclk clk 0 0
Vd4 d4 0 {vdd}
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
Vhs hs 0 0
Vpd pd 0 {vdd}
Vchop chop 0 0
Vhold hold 0 0
Xdut ip in qp qn iref en clk d4 d3 d2 d1 d0 hs pd chop hold cmp vdd 0 berquadcal
Itest ip in dc 0 ac 1
.control
ac lin 401 4.5e9 6e9
let z = mag(v(ip)-v(in))
let reactance = imag(v(ip)-v(in))
meas ac fpeak when reactance=0
let lind = 1.5e-9
let cdiff = 1/((2*pi*fpeak)^2*lind)*1e15
let f0 = fpeak/1e9
meas ac rpeak max z
echo "tank_f0_ghz = $&f0"
echo "tank_cdiff_ff = $&cdiff"
echo "tank_rdiff_ohm = $&rpeak"
.endc
.end
