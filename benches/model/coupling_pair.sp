coupling_pair: first-harmonic transadmittance and input admittance of one coupling_gm
.option method=gear reltol=1e-4
.param amp=0.5 freq=5e9 enable=1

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

* source tank around vdd, destination collectors held at vdd by ammeters
Vip inp 0 sin({vdd} {amp/2} {freq} 0 0 0)
Vin inn 0 sin({vdd} {amp/2} {freq} 0 0 180)
Vop vdd outp 0
Von vdd outn 0
Xg inp inn outp outn vtail_cpl en vdd 0 coupling_gm

.control
set wr_singlescale
set wr_vecnames
foreach level $amplitudes
  alterparam amp=$level
  reset
  tran 1p $stop 0 1p
  let vp = v(inp)
  let vn = v(inn)
  let ip = -i(Vip)
  let in = -i(Vin)
  let op = i(Vop)
  let on = i(Von)
  wrdata coupling_$level vp vn ip in op on
  destroy all
end
.endc
.end
