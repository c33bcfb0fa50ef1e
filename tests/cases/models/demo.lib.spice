* demo model library of two sections for the flattening tests
.lib typical
.param rload=1k
.include "sub/resistor.spice"
.lib "demo.lib.spice" shared
.endl typical

.lib slow
.param rload=2k
.include sub/resistor.spice
.endl slow

.lib shared
.param cload=1p
.endl shared
