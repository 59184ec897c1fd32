* {cell} at {corner}, {purpose}
{preamble}
{devices}
.include "{netlist}"
.temp {temp}
.option gmin=1e-15 klu reltol=1e-4 method=gear
{body}
.end
