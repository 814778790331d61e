* rs_fill_2: fill cell, rails and the deep nwell band only
.SUBCKT rs_fill_2 VPWR VGND
.ENDS
