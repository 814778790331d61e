# Power grid of the reed-slice rows

# Supply nets
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND

# Rails on met1, joined by met4 straps
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.60 -pitch 27.60 -offset 6.90
add_pdn_connect -grid grid -layers {met1 met4}
