.lib tt
.include inside.spice
