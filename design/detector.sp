* quad_detector design bench

.param fosc=5e9 amp_typ=0.25 amp_weak=0.15 dphi=5
.param amp=0.25 phi1=85 phi2=95 tstep=10n tramp=20p
.param pd0=0 pd1=0 tpd=5n aci=0 acq=0

* supply, detector current taken on its own branch
Vsup vdd 0 {vdd}
Vidd vdd vdd_det 0

* always-on bias as made in the bias block
Idet vdd vdet 50u
XMdet vdet vdet 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.7u pd=10.7u

* tanks: I leads Q by phi, with a phase step at tstep
Bip sip 0 V = {vdd} + {amp}*sin(2*pi*{fosc}*time + pi/180*({phi1} + ({phi2}-{phi1})*min(max((time-{tstep})/{tramp},0),1)))
Bin sin 0 V = {vdd} - {amp}*sin(2*pi*{fosc}*time + pi/180*({phi1} + ({phi2}-{phi1})*min(max((time-{tstep})/{tramp},0),1)))
Bqp sqp 0 V = {vdd} + {amp}*sin(2*pi*{fosc}*time)
Bqn sqn 0 V = {vdd} - {amp}*sin(2*pi*{fosc}*time)

* small-signal drive for the input capacitance
Vacip aip sip dc 0 ac {aci}
Vacin ain sin dc 0 ac {aci} 180
Vacqp aqp sqp dc 0 ac {acq}
Vacqn aqn sqn dc 0 ac {acq} 180

* tank source impedance, about 100 ohm and 100 fF
XRsip aip tip 0 rppd w=2u l=0.7u b=0
XRsin ain tin 0 rppd w=2u l=0.7u b=0
XRsqp aqp tqp 0 rppd w=2u l=0.7u b=0
XRsqn aqn tqn 0 rppd w=2u l=0.7u b=0
XCtip tip 0 cap_cmim w=8u l=8u
XCtin tin 0 cap_cmim w=8u l=8u
XCtqp tqp 0 cap_cmim w=8u l=8u
XCtqn tqn 0 cap_cmim w=8u l=8u

* ammeters at the detector inputs
Vmip tip ip 0
Vmin tin in 0
Vmqp tqp qp 0
Vmqn tqn qn 0

* power-down from the logic, 100 ps edge
Vpd pd 0 dc {pd0*vdd} pwl(0 {pd0*vdd} {tpd} {pd0*vdd} {tpd+100p} {pd1*vdd})

XDUT ip in qp qn outp outn pd vdet vdd_det 0 quad_detector

* comparator input pair stand-in
XMcmpp vdd outp 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcmpn vdd outn 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.option method=gear reltol=1e-4

.control
let w = 2*pi*5e9

* input capacitance at 5 GHz, detector on and powered down
save i(vmip) i(vmin) i(vmqp) i(vmqn) v(ip) v(in) v(qp) v(qn)
foreach state 0 1
  foreach port 1 0
    alterparam amp = 0
    alterparam pd0 = $state
    alterparam pd1 = $state
    let other = 1 - $port
    alterparam aci = $port
    alterparam acq = $&other
    reset
    ac lin 1 5e9 5e9
    if $port > 0
      let cp = imag(i(vmip)/v(ip))/w*1e15
      let cn = imag(i(vmin)/v(in))/w*1e15
    else
      let cp = imag(i(vmqp)/v(qp))/w*1e15
      let cn = imag(i(vmqn)/v(qn))/w*1e15
    end
    echo pd=$state port=$port cp=$&cp cn=$&cn
    destroy all
  end
end

* phase step 85 to 95 degrees at typical and weak swing
save v(outp) v(outn) i(vidd)
foreach swing 0.25 0.15
  alterparam aci = 0
  alterparam acq = 0
  alterparam pd0 = 0
  alterparam pd1 = 0
  alterparam amp = $swing
  reset
  tran 2p 20n 0 2p
  let vd = v(outp) - v(outn)
  let vc = (v(outp) + v(outn))/2
  meas tran vlow avg vd from=7n to=10n
  meas tran vhigh avg vd from=17n to=20n
  meas tran vcm avg vc from=7n to=10n
  meas tran idd avg i(vidd) from=7n to=10n
  let tol = 0.05*abs(vhigh - vlow)
  let err = abs(vd - vhigh) - tol
  meas tran tlast when err=0 cross=last
  let gain = (vhigh - vlow)/(10*pi/180)
  let settle = (tlast - 10n)*1e9
  echo swing=$swing gain=$&gain vcm=$&vcm idd=$&idd settle=$&settle
  destroy all
end
.endc
.end
