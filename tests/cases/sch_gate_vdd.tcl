# The switch gate tied to VDD instead of the boosted node G: the plain switch of
# VLSI Data Conversion Circuits, Lecture 6, Distortion in a Sampling Switch (slide 23:01) on th_boot.
set n [regsub {XSW VIN VOUT G VSS sw_nmos} $text {XSW VIN VOUT VDD VSS sw_nmos} text]
if {$n != 1} { error "sch_gate_vdd: the switch instance was not found" }
