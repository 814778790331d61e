* Test input: a model library whose section is never closed
.lib tt
.include models.spice
