* dt_buf_1 under four dt_inv_1 inputs, once for each input vector
* Output nets: buf1_lo_x should sit at VGND, buf1_hi_x at VPWR.

xbuf1_lo0 0 buf1_lo_x vpwr 0 dt_buf_1
xbuf1_lo1 buf1_lo_x buf1_lo_l1 vpwr 0 dt_inv_1
xbuf1_lo2 buf1_lo_x buf1_lo_l2 vpwr 0 dt_inv_1
xbuf1_lo3 buf1_lo_x buf1_lo_l3 vpwr 0 dt_inv_1
xbuf1_lo4 buf1_lo_x buf1_lo_l4 vpwr 0 dt_inv_1

xbuf1_hi0 vpwr buf1_hi_x vpwr 0 dt_buf_1
xbuf1_hi1 buf1_hi_x buf1_hi_l1 vpwr 0 dt_inv_1
xbuf1_hi2 buf1_hi_x buf1_hi_l2 vpwr 0 dt_inv_1
xbuf1_hi3 buf1_hi_x buf1_hi_l3 vpwr 0 dt_inv_1
xbuf1_hi4 buf1_hi_x buf1_hi_l4 vpwr 0 dt_inv_1
