* dt_inv_1 under four dt_inv_1 inputs, once for each input vector
* Output nets: inv1_lo_y should sit at VPWR, inv1_hi_y at VGND.

xinv1_lo0 0 inv1_lo_y vpwr 0 dt_inv_1
xinv1_lo1 inv1_lo_y inv1_lo_l1 vpwr 0 dt_inv_1
xinv1_lo2 inv1_lo_y inv1_lo_l2 vpwr 0 dt_inv_1
xinv1_lo3 inv1_lo_y inv1_lo_l3 vpwr 0 dt_inv_1
xinv1_lo4 inv1_lo_y inv1_lo_l4 vpwr 0 dt_inv_1

xinv1_hi0 vpwr inv1_hi_y vpwr 0 dt_inv_1
xinv1_hi1 inv1_hi_y inv1_hi_l1 vpwr 0 dt_inv_1
xinv1_hi2 inv1_hi_y inv1_hi_l2 vpwr 0 dt_inv_1
xinv1_hi3 inv1_hi_y inv1_hi_l3 vpwr 0 dt_inv_1
xinv1_hi4 inv1_hi_y inv1_hi_l4 vpwr 0 dt_inv_1
