rppd_noise: thermal noise of one kit poly resistor against 4kTR
.option sparse
Itest 0 a dc 1u ac 1
XR a 0 0 rppd w=0.5u l=3.8u b=0

.control
op
let resistance = v(a)/1u
echo "resistance = $&resistance"
noise v(a) Itest lin 1 1e9 1e9
setplot noise1
let density = onoise_spectrum
echo "output_noise_density = $&density"
.endc
.end
