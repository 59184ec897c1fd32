* {title}
{preamble}
.temp {temp}
.option gmin=1e-15
.param bias=0

* p-channel copies keep source and body at ground and see the negated gate and drain voltages
vgs gate 0 0
vds drain 0 0
egate_p gate_p 0 gate 0 -1
edrain_p drain_p 0 drain 0 -1

{body}
.end
