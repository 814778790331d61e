* probe_tie built from a subcell, which the bench does not flatten
.subckt probe_tie HI LO VPWR VGND
X0 HI LO VPWR VGND half_tie
.ends probe_tie
