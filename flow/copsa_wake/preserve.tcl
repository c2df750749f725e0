# kit cells instantiated by name in the source
# The flow's global_connect skips instances marked dont_touch, so their supply pins are
# connected here first, with the platform's own patterns.
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPWR} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VGND} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VNB}
global_connect

set_dont_touch [get_cells {xpdb xclkgate xprecharge xbias xevaluate xsaenand xsaedrive xgclk xready}]
