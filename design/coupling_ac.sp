coupling pair transadmittance at 5 GHz
.option method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Iref vdd iref dc 50u
Xb iref vtail_core vtail_cpl vbase idet vdd 0 bias
Ridet idet 0 10k

* source tank at vdd common mode, destination collectors held at vdd by ammeters
Vin inp inn dc 0 ac 1
Vcm inn vcm dc 0
Vcmv vcm 0 {vdd}
Vop vdd outp 0
Von vdd outn 0
Ven en 0 {vdd}
Xg inp inn outp outn vtail_cpl en vdd 0 coupling_gm

.control
ac lin 1 5e9 5e9
let gm = (i(Vop) - i(Von))/2
let gm_ms = mag(gm)*1e3
let lead_deg = 180/pi*cph(gm)
echo "gm_ms = $&gm_ms"
echo "lead_deg = $&lead_deg"
.endc
.end
