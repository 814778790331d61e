* rs_fill_1: fill cell, rails and the deep nwell band only
.SUBCKT rs_fill_1 VPWR VGND
.ENDS
