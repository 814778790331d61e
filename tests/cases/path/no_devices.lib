* Test input: a model library with an empty section for each process corner
* The stand-in cells of the path bench's tests hold no transistor, so they need no model, and
* this keeps each ngspice session from loading the kit's combined models.
.lib tt
.endl tt
.lib ss
.endl ss
.lib ff
.endl ff
.lib sf
.endl sf
.lib fs
.endl fs
