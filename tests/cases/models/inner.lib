* Test input: the library that outer.lib calls
.LIB INNER
.inc 'inner_models.spice'
.ENDL INNER
