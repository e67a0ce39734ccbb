qvco: the amplitude and phase equations from a start at low amplitude
.param asym=0

Vtrim trim 0 {asym}
Nqvco trim amp_i amp_q lead qvco_corner
.ic v(amp_i)=0.02 v(amp_q)=0.02 v(lead)=1.5708

.control
pre_osdi $ROOT/build/model/qvco.osdi
tran 10p 100n 0 10p uic
set wr_singlescale
set wr_vecnames
let error_deg = (v(lead) - pi/2)*180/pi
wrdata qvco.txt v(amp_i) v(amp_q) error_deg
.endc
.end
