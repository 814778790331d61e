# Layer and via parasitics for the estimates before extraction
# The layers are those of the sky130hd technology LEF, so the kit platform's own settings serve.
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
