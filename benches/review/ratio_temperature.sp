* Second review, case 1: pseudo-NMOS output low at fs, hot against cold
* One DT nfet pull-down on, against a DT-PMOS load (gate and body on VGND) or a plain pfet load
* (gate on VGND, body on VPWR) of 0.42 um, on the schematic with junction geometry as drawn.
* Run with make review; prints one line for each load, temperature and width ratio.

* models.spice, written by make review into the run folder, holds the kit's fs models.
.include models.spice
.param reach=0.305 ratio=10 load=0.42

vsupply vpwr 0 0.45
vinput a 0 0.45
xdtload dt_y 0 vpwr 0 sky130_fd_pr__pfet_01v8 w={load} l=0.17 as={load*reach} ad={load*reach}
+ ps={2*(load+reach)} pd={2*(load+reach)}
xdtdown dt_y a 0 a sky130_fd_pr__nfet_01v8_lvt w={ratio*load} l=0.17 as={ratio*load*reach}
+ ad={ratio*load*reach} ps={2*(ratio*load+reach)} pd={2*(ratio*load+reach)}
xplainload plain_y 0 vpwr vpwr sky130_fd_pr__pfet_01v8 w={load} l=0.17 as={load*reach} ad={load*reach}
+ ps={2*(load+reach)} pd={2*(load+reach)}
xplaindown plain_y a 0 a sky130_fd_pr__nfet_01v8_lvt w={ratio*load} l=0.17 as={ratio*load*reach}
+ ad={ratio*load*reach} ps={2*(ratio*load+reach)} pd={2*(ratio*load+reach)}

.control
foreach celsius 70 0
  foreach width_ratio 4 10 16
    alterparam ratio = $width_ratio
    reset
    option temp = $celsius
    op
    let dt_pct = v(dt_y) / 0.45 * 100
    let plain_pct = v(plain_y) / 0.45 * 100
    echo "fs $celsius C ratio $width_ratio dt_load_low_pct = $&dt_pct plain_load_low_pct = $&plain_pct"
  end
end
.endc
.end
