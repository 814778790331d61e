* reed_slice vertical bipolar estimate, @CORNER@
* Template, filled in by scripts/bipolar/bipolar.tcl
.include "@MODELS@"
.temp @TEMP@
* Set gmin far below its default, because ngspice puts it across every junction, and 1 pA at
* 0.5 V is as much as a probe's whole collector current at the cold corner
.option gmin=1e-18 reltol=1e-4 abstol=1e-15 vntol=1e-7
vsupply supply 0 @VDD@
@CIRCUIT@
.control
set filetype=ascii
op
write bipolar.raw
quit
.endc
.end
