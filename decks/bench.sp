* {cell} bench at 5 fF with a 53.1 ps ramp, every flavour, the real-device counterparts and the biased SVT and LVT cells
{preamble}
.include "{devices}"
.include "{subcircuits}"
.temp {temp}
.option gmin=1e-15 klu reltol=1e-4 method=gear
{body}
.end
