* th_boot: bootstrapped track-and-hold (lecture 7), the kit's central block. Tracks while CLK is high.
* CLK is the only clock in: XI1 makes CKB (high in hold), XI2 makes CK (high in track), XI3 makes CKB2,
* CKB one inverter later, so that X is let go only after CK has started the gate.
* Hold: the bootstrap capacitor CB (XCB1..4, top plate Y, bottom plate X) is charged to VDD through XM3
* (Y to VDD, on while G is low) and XM12 (X to VSS). The switch gate G is pulled to VSS through XMA and XM7
* into CK, which is low in hold; XMA's gate on Y and XM7's on VDD split G's 3 V between them, so neither
* sees more than VDD (a single device held at VDD could not: its source stops at VDD - Vth).
* Track: XM10 pulls P, the gate of XM8, down to X; XM8 joins Y to G; XM11 puts X on VIN, so G rides one
* capacitor voltage above VIN; XM9 keeps P on X once G is up, so XM8 sees VDD at most. XM7's source on CK
* (high in track) keeps its drain-source voltage under VDD while G is boosted.
* The pfets XM3 and XM8 have their body on Y, the boosted node, in an n-well of their own. XM8 is narrow
* (0.5 um) on purpose: G then rises over a few RonCs, so VOUT, still at the last sample, follows VIN before
* G is fully up, and the switch's gate-to-VOUT voltage stays under VDD + 10% (with 2 um it reached 2.1 V).
* CB is sized on the gate node's load, not on the sampling capacitor: the load is about 15 fF (the
* switch's gate, XM11's and XM9's gates, the junctions on G and Y); 4 units of 3.5 um (107 fF) hold the
* gate-source voltage within about 30 mV across the input range, and a tenth of it leaves the switch
* nearly off at the top of the range (spec/milestone.md).
.include clk_inv.spice
.include sw_nmos.spice
.include cs_array.spice
.subckt th_boot VDD VSS CLK VIN VOUT
XI1 CLK CKB VDD VSS clk_inv
XI2 CKB CK VDD VSS clk_inv
XI3 CK CKB2 VDD VSS clk_inv
XSW VIN VOUT G VSS sw_nmos
XCS VOUT VSS cs_array
XCB1 Y X sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCB2 Y X sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCB3 Y X sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCB4 Y X sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XM3 Y G VDD Y sky130_fd_pr__pfet_01v8 w=1 l=0.15
XM12 X CKB2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMA G Y M VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM7 M VDD CK VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XM8 G P Y Y sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XM11 X G VIN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XM5 P CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XM9 P G X VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XM10 P CK X VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends th_boot
