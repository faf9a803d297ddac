* sci_sw: the integrator's switches and the clock generator that makes their phases from CLK
* (cells/sci_clk.spice: phi1e, phi1 and its complement, phi2). Nodes: A, C1's bottom plate; B, C1's top
* plate; S, the summing node (C2's top plate, the OTA's INN); VOUT, the OTA's output (C2's bottom plate).
* Every switch is an nfet_01v8 at the shortest length but the input's transmission gate.
.include sci_clk.spice
.subckt sci_sw VDD VSS CLK VIN VCM A B S VOUT
XCK CLK P1E P1 P1B P2 VDD VSS sci_clk
* the input switch, a transmission gate on phi1 (VIN spans VCM +- 0.25 V)
XS1N A P1 VIN VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15
XS1P A P1B VIN VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15
* C1's bottom plate to VCM on phi2
XS2 A P2 VCM VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15
* C1's top plate to VCM on phi1e (bottom-plate sampling), to the summing node on phi2
XS3 B P1E VCM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
XS4 B P2 S VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15
* C2 damped on phi1e: the summing node shorted to the output
XS5 S P1E VOUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends sci_sw
