* an ss section only
.lib ss
.param corner_factor=1
.endl ss
