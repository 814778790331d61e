* Test input: a model library whose section calls a section of another library
.lib outer
.param outer_switch=1
.include "parameters/outer.spice"
.lib "inner.lib" inner
.endl outer

.lib other
.include other.spice
.endl other
