* a tt section whose second include is absent
.lib tt
.include inside.spice
.include absent.spice
.endl tt
