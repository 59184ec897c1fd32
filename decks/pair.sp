* {reference} shifted toward {target}
{preamble}
.temp {temp}
.option gmin=1e-15
xshifted dshifted g s b {reference} w={width} l={length}
xtarget dtarget g s b {target} w={width} l={length}
vshifted dshifted 0 {drain}
vtarget dtarget 0 {drain}
vg g 0 {gate_on}
vs s 0 {source}
vb b 0 {source}
.end
