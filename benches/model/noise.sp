noise: noise current across tank I with both cores biased at midscale and the detector down
.include $ROOT/benches/harness.inc
.include $ROOT/cells/berquadcal.sp
* KLU gives wrong .noise results
.option sparse
.param asym=0 freq=5e9

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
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
Xcmpload cmp vddb 0 cmos_load
Itest in ip dc 0 ac 1

.control
alter @IkickI[acmag] = 0
alter @IkickQ[acmag] = 0
op
noise v(ip,in) Itest lin 1 $freq $freq
setplot noise1
let density = inoise_spectrum
echo "input_noise_density = $&density"
.endc
.end
