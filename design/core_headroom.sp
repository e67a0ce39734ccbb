core tail headroom and base bias at the operating point, one core enabled
Vdd vdd 0 {vdd}
Iref vdd iref dc 50u
Ven en 0 {vdd}
Xbias iref vtail_core vtail_cpl vbase idet vdd 0 bias
Ridet idet 0 10k
Xcore p n vtail_core en vbase vdd 0 lc_core
Xind p n vdd tank_inductor

.control
op

* tail against its saturation voltage
let tail_vds = v(xcore.e) - v(xcore.s)
let tail_vdss = @n.xcore.xmtail.nsg13_lv_nmos[vdss]
let tail_margin = tail_vds - tail_vdss
let tail_current_ma = @n.xcore.xmtail.nsg13_lv_nmos[ids]*1e3
let switch_drop = v(xcore.s)

* base bias and its replica stack
let vbase_below_vdd = v(vdd) - v(vbase)
let base_over_vbe = v(vbase) - (v(xcore.bp) - v(xcore.e))
let margin_resistor = v(xbias.hrep) - v(xbias.erep)
let replica_vds = v(xbias.erep) - v(xbias.srep)
let replica_current_ua = @n.xbias.xmrep.nsg13_lv_nmos[ids]*1e6
print tail_vds tail_vdss tail_margin tail_current_ma switch_drop
print vbase_below_vdd base_over_vbe margin_resistor replica_vds replica_current_ua
.endc
.end
