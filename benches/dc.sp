bias_tile reference current and supply current at the operating point
vdd VDD 0 {vdd}
vss VSS 0 0
vload load 0 0.6
vsense load isnk0 0
xdut VDD VSS isnk0 bias_tile

.control
* skip gmin stepping, which fails on the extracted tile after a minute or more, and never take a transient
* operating point, whose end state need not be a DC solution
optran 1 0 1 0 10u 0

op
let iref_ua = i(vsense) * 1e6
let itotal_ua = -i(vdd) * 1e6
print iref_ua itotal_ua
.endc
.end
