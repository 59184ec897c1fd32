* sections around the tt section
.lib tt_mm
.param corner_factor=2
.include no_tt.spice
.endl tt_mm

.lib tt
.param corner_factor=1
.param shift = {0.5 * corner_factor}
* continued below
+ spread='2 * shift'
.include "inside.spice"
.endl tt
.include unclosed.spice

.lib ss
.include missing_include.spice
.endl
