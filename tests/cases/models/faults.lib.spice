* demo model library whose sections can not be flattened
.lib looping
.lib "faults.lib.spice" looping
.endl looping

.lib broken
.include "sub/absent.spice"
.endl broken
