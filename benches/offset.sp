offset: the lead at which the detector and comparator together flip their decision
.option method=trap reltol=1e-3 abstol=1e-9 vntol=1e-5
.param fosc=5e9 amp=0.15
.csparam supply={vdd}

Vdd vdd 0 {vdd}

* reference current into the real bias block, which sources idet
Iref vdd iref_src dc 50u
Rref_par vdd iref_src 500k
Rref iref_src iref 1k
Cref iref 0 0.2p
Xbias iref vtail_core vtail_cpl vbase idet vdd 0 bias

* tanks at vdd, 0.6 Vpp differential each, I leading Q by 90 degrees plus v(lead)
Bip sip 0 V = {vdd} + {amp}*sin(2*pi*{fosc}*time + pi/180*(90 + v(lead)))
Bin sin 0 V = {vdd} - {amp}*sin(2*pi*{fosc}*time + pi/180*(90 + v(lead)))
Bqp sqp 0 V = {vdd} + {amp}*sin(2*pi*{fosc}*time)
Bqn sqn 0 V = {vdd} - {amp}*sin(2*pi*{fosc}*time)
XRsip sip ip 0 rppd w=2u l=0.7u b=0
XRsin sin in 0 rppd w=2u l=0.7u b=0
XRsqp sqp qp 0 rppd w=2u l=0.7u b=0
XRsqn sqn qn 0 rppd w=2u l=0.7u b=0

* clock and the logic's outputs, as in the detector bench
* pd falls at the 2 ns edge, the wake-up cycle follows, and then each trial is a phase A from
* 10 + 16k ns and a phase B from 18 + 16k ns. The logic uses the decision at 22 + 16k ns.
Vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
Rclk clk_src clk 50
Vpd pd_src 0 pwl(0 {vdd} 2.12n {vdd} 2.18n 0)
Rpd pd_src pd 50
Vchop chop_src 0 pulse(0 {vdd} 18.12n 60p 60p 7.94n 16n)
Rchop chop_src chop 50
Vhold hold_src 0 pulse(0 {vdd} 18.12n 60p 60p 7.94n 16n)
Rhold hold_src hold 50

Xdet ip in qp qn detp detn pd chop idet vdd 0 quad_detector
Xcmp detp detn clk pd hold cmp vdd 0 comparator
XMl1 cmpb cmp 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMl2 cmpb cmp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWdi1 ip 0 cparasitic c=10f
XWdi2 in 0 cparasitic c=10f
XWdi3 qp 0 cparasitic c=10f
XWdi4 qn 0 cparasitic c=10f
XWdo1 detp 0 cparasitic c=5f
XWdo2 detn 0 cparasitic c=5f

* search of the lead in the bench
* At the start of each trial's phase A the lead moves by the trial's step, down while cmp says
* the lead is above 90 degrees and up otherwise, as the trim code would. v(lead) is the lead less
* 90 degrees, integrated on 1 pF over a 200 ps window. The steps halve from 0.8 degrees, and the
* last half step of 0.1 degrees is applied to the fourth decision in the control section, so the
* record ends once that decision has reached cmp and the result is within 0.1 degrees.
Vrate rate 0 pwl(0 0 26n 0 26.01n 4.21053e+09 26.19n 4.21053e+09 26.2n 0
+ 42n 0 42.01n 2.10526e+09 42.19n 2.10526e+09 42.2n 0
+ 58n 0 58.01n 1.05263e+09 58.19n 1.05263e+09 58.2n 0)
Rrate rate 0 1k
Blead 0 lead I = 1e-12*v(rate)*(v(cmp) > 0.5*{vdd} ? -1 : 1)
Clead lead 0 1p
Rlead lead 0 1e12

.control
* Steps of 12.5 ps, 16 to a 5 GHz period, so that 30 samples at two corners stay cheap.
save v(lead) v(cmp) v(xcmp.gp) v(xcmp.gn)
tran 12.5p 71.6n 0 12.5p
let vin = v(xcmp.gp) - v(xcmp.gn)

* each decision with the lead it was made at and the StrongARM's input just before it fires
* A failed meas would keep the last trial's value, so each reading starts from an impossible one.
let trial = 0
let failed = 0
let leads = vector(4)
let inputs = vector(4)
while trial < 4
  let tdecide = (22 + 16*trial)*1e-9
  let tread = tdecide + 1.5e-9
  let tfrom = tdecide - 0.25e-9
  let tto = tdecide - 0.05e-9
  let lead_at = 1e6
  let cmp_at = -1
  let vin_at = 1e6
  meas tran lead_at find v(lead) at=$&tdecide
  meas tran cmp_at find v(cmp) at=$&tread
  meas tran vin_at avg vin from=$&tfrom to=$&tto
  if lead_at gt 1e5 or cmp_at lt -0.5 or vin_at gt 1e5
    let failed = 1
  end
  let high = cmp_at gt 0.5*supply
  let vin_mv = 1e3*vin_at
  echo "trial $&trial lead $&lead_at vin_mv $&vin_mv high $&high"
  let leads[trial] = lead_at
  let inputs[trial] = vin_mv
  let trial = trial + 1
end
if high
  let offset_deg = lead_at - 0.1
else
  let offset_deg = lead_at + 0.1
end
if failed
  echo "error: a trial's reading failed"
  let offset_deg = 1e6
end
echo "offset_deg = $&offset_deg"

* the StrongARM input's own zero from a straight line through the trials, without the comparator
let lead_mean = mean(leads)
let input_mean = mean(inputs)
let slope_mv_per_deg = mean((leads - lead_mean)*(inputs - input_mean))/mean((leads - lead_mean)^2)
let front_end_deg = lead_mean - input_mean/slope_mv_per_deg
let comparator_deg = offset_deg - front_end_deg
echo "slope_mv_per_deg = $&slope_mv_per_deg"
echo "front_end_deg = $&front_end_deg"
echo "comparator_deg = $&comparator_deg"
.endc
.end
