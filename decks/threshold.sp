* {title}
{preamble}
.include "{devices}"
.temp {temp}
.option gmin=1e-15
.param {params}

* the operating point sees the sweep at VDD, so the swept copies give Ion there
vsweep sweep 0 {vdd}
vrail_n rail_n 0 0
vrail_p rail_p 0 {vdd}
egate_n gate_n rail_n sweep 0 1
egate_p gate_p rail_p sweep 0 -1

{body}
.end
