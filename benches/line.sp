bias_tile reference current over the supply range
vdd VDD 0 {vdd}
vss VSS 0 0
vload load 0 0.6
vsense load isnk0 0
xdut VDD VSS isnk0 bias_tile

.control
* skip gmin stepping, which fails on the extracted tile after a minute or more, and never take a transient
* operating point, whose end state need not be a DC solution
optran 1 0 1 0 10u 0

dc vdd 1.08 1.32 0.01
meas dc iref_low find i(vsense) at=1.08
meas dc iref_mid find i(vsense) at=1.2
meas dc iref_high find i(vsense) at=1.32
meas dc vdb_low_v find v(xdut.db) at=1.08
meas dc vdb_high_v find v(xdut.db) at=1.32
let iref_change_pct = abs(iref_high - iref_low) / iref_mid * 100
print iref_change_pct
.endc
.end
