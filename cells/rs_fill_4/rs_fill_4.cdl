* rs_fill_4: fill cell, rails and the deep nwell band only
.SUBCKT rs_fill_4 VPWR VGND
.ENDS
