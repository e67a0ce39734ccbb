core_pair: first-harmonic admittance of one lc_core driven across its collectors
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

* tank voltage around the inductor's centre tap at vdd
Vp p 0 sin({vdd} {amp/2} {freq} 0 0 0)
Vn n 0 sin({vdd} {amp/2} {freq} 0 0 180)
Xcore p n vtail_core en vbase vdd 0 lc_core

.control
set wr_singlescale
set wr_vecnames
foreach level $amplitudes
  alterparam amp=$level
  reset
  tran 1p $stop 0 1p
  let ip = -i(Vp)
  let in = -i(Vn)
  let vp = v(p)
  let vn = v(n)
  wrdata core_$level vp vn ip in
  destroy all
end
.endc
.end
