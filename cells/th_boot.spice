* th_boot: bootstrapped track-and-hold (VLSI Data Conversion Circuits, Lecture 7, Gate Boosted Switches - 1,
* slide 41:47), the kit's central block. Tracks while CLK is high.
* CLK is the only clock in: XI1 makes CKB (high in hold), XI2 makes CK (high in track), XI3 makes CKB2,
* CKB one inverter later, so that X is let go only after CK has started the gate.
* Hold: the bootstrap capacitor CB (XCB, cells/cb_array.spice: four 10 um MiM units, 824 fF; top plate Y,
* bottom plate X) is charged to VDD through XM3
* (Y to VDD, on while G is low) and XM12 (X to VSS). The switch gate G is pulled to VSS through XMA and XM7
* into CK, which is low in hold; XMA's gate on Y and XM7's on VDD split G's 3 V between them, so neither
* sees more than VDD (a single device held at VDD could not: its source stops at VDD - Vth).
* Track: XM10 pulls P, the gate of XM8, down to X; XM8 joins Y to G; XM11 puts X on VIN, so G rides one
* capacitor voltage above VIN; XM9 keeps P on X once G is up, so XM8 sees VDD at most. XM7's source on CK
* (high in track) keeps its drain-source voltage under VDD while G is boosted.
* The pfets XM3 and XM8 have their body on Y, the boosted node, in an n-well of their own. XM8 is narrow
* and long (0.5 / 0.3 um) on purpose: G then rises over a few RonCs, so VOUT, still at the last sample,
* follows VIN before G is fully up, and the switch's gate-to-VOUT voltage stays under VDD + 10% (with
* 2 / 0.15 um it reached 2.1 V; with 0.5 / 0.15 um and the resized CB, 2.07 V on the schematic).
* The bootstrap network's devices are one cell, boot_net (cells/boot_net.spice, listed there).
* CB is sized on the boosted node's load, not on the sampling capacitor. The gate-source voltage of the
* switch moves with the input by that load over CB plus the load (the load's far side sits on fixed nets).
* On the schematic the load is about 15 fF (the switch's gate, XM11's and XM9's gates, the junctions on G
* and Y); the extraction adds about 20 fF more (routes, the pfets' n-well on Y, cb's top-plate tail). At
* the first milestone CB was 4 units of 3.5 um (107 fF): 33 mV of variation on the schematic, 149 mV on
* the extracted layout. 4 units of 10 um (824 fF) hold it to 6 mV and 22 mV (spec/milestone.md).
* XCR (cells/ride_cap.spice, 75 fF) runs from G to X. Both sit at VSS in hold, so in track it loads G as a
* capacitor that rides the input: the boost drops by its share, the variation with it, and a bootstrap
* capacitor cut to a tenth (the specification's planted fault) sags the boost until SFDR catches it as well as
* Vgs. Without it a tenth of 824 fF still boosted enough for 75 dB of SFDR (spec/milestone.md).
.include clk_inv.spice
.include sw_nmos.spice
.include cs_array.spice
.include cb_array.spice
.include boot_net.spice
.include ride_cap.spice
.subckt th_boot VDD VSS CLK VIN VOUT
XI1 CLK CKB VDD VSS clk_inv
XI2 CKB CK VDD VSS clk_inv
XI3 CK CKB2 VDD VSS clk_inv
XSW VIN VOUT G VSS sw_nmos
XCS VOUT VSS cs_array
XCB Y X cb_array
XBN VDD VSS CK CKB2 VIN G X Y boot_net
XCR G X ride_cap
.ends th_boot
