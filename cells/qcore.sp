* qcore: both cores, both coupling pairs, the trim bank and the reference bank
.subckt qcore ip in qp qn vtail_core vtail_cpl vbase en d4 d3 d2 d1 d0 hs vdd vss

* cores
XcoreI ip in vtail_core en vbase vdd vss lc_core
XcoreQ qp qn vtail_core en vbase vdd vss lc_core

* coupling
* A collector pulls its own node down, so a straight link inverts. The I to Q link is the
* straight one and the Q to I link is crossed, and with the pairs' lead the oscillator runs with
* I leading Q, below the tanks' own resonance.
XcplQI qp qn in ip vtail_cpl en vdd vss coupling_gm
XcplIQ ip in qp qn vtail_cpl en vdd vss coupling_gm

* banks
* The reference bank on Q holds 01111 plus the fixed half step, so the null sits at 15.5 steps
* and the reach is +/-15.5 steps. Its switched half step serves the compares.
XbankI ip in d4 d3 d2 d1 d0 vss vss vdd vss trim_bank
XbankQ qp qn vss vdd vdd vdd vdd vdd hs vdd vss trim_bank

* No estimated wire loads: the drawn layout's extraction carries the real ones, and LVS would
* compare the estimates as devices.
.ends qcore
