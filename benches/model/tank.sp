tank: admittance of each tank at midscale with the cores and coupling off and the detector down
.include $ROOT/benches/harness.inc
.include $ROOT/cells/berquadcal.sp
.option sparse
.param asym=0

Vdd vdd 0 {vdd}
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
Xcmpload cmp vddb 0 cmos_load

* test asymmetry, as in the core and cal benches
.if (asym > 0)
XCasym ip in cap_cmim w={side} l={side}
.elseif (asym < 0)
XCasym qp qn cap_cmim w={side} l={side}
.endif

* one test current into each tank in turn
ItestI in ip dc 0 ac 0
ItestQ qn qp dc 0 ac 0

.control
alter @IkickI[acmag] = 0
alter @IkickQ[acmag] = 0
set wr_singlescale
set wr_vecnames

alter @ItestI[acmag] = 1
ac lin 401 4e9 6e9
let y = 1/(v(ip) - v(in))
let g = real(y)
let b = imag(y)
wrdata tank_i.txt g b

alter @ItestI[acmag] = 0
alter @ItestQ[acmag] = 1
ac lin 401 4e9 6e9
let y = 1/(v(qp) - v(qn))
let g = real(y)
let b = imag(y)
wrdata tank_q.txt g b
.endc
.end
