* {cell} ring of {stages} stages at {corner}, {tie}
{preamble}
.include "{devices}"
.include "{netlist}"
.temp {temp}
.option gmin=1e-15 klu reltol=1e-4 method=gear
{body}
.end
