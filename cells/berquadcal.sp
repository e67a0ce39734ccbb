* berquadcal: quadrature oscillator with its inductors, bias, detector and comparator
.subckt berquadcal ip in qp qn iref en clk d4 d3 d2 d1 d0 hs pd chop hold cmp vdd vss
Xbias iref vtail_core vtail_cpl vbase idet vdd vss bias
Xqcore ip in qp qn vtail_core vtail_cpl vbase en d4 d3 d2 d1 d0 hs vdd vss qcore
XLI ip in vdd tank_inductor
XLQ qp qn vdd tank_inductor

* detection
* More capacitance on tank I lowers its lead over Q. With chop low the detector output rises with
* that lead, and the comparator decides on how far it fell when chop rose, so cmp is high while
* tank I still needs capacitance.
Xdet ip in qp qn detp detn pd chop idet vdd vss quad_detector
Xcmp detp detn clk pd hold cmp vdd vss comparator

* estimated wire loads
* 10 fF on each detector input route and 5 fF on each detector output
XWdi1 ip vss cparasitic c=10f
XWdi2 in vss cparasitic c=10f
XWdi3 qp vss cparasitic c=10f
XWdi4 qn vss cparasitic c=10f
XWdo1 detp vss cparasitic c=5f
XWdo2 detn vss cparasitic c=5f
.ends berquadcal
