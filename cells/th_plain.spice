* th_plain: track-and-hold on a plain NMOS switch (VLSI Data Conversion Circuits, Lecture 6, Distortion in a
* Sampling Switch, slide 23:01), the kit's reference block.
* Tracks while CLK is high: two inverters in a chain put CLK, buffered, on the gate.
* The switch body is the isolated p-well of the deep n-well, tied to VSS; the guard
* ring (n-tap on the deep n-well edge) sits on VDD and holds no device.
.include clk_inv.spice
.include sw_nmos.spice
.include cs_array.spice
.subckt th_plain VDD VSS CLK VIN VOUT
XI1 CLK CLKB VDD VSS clk_inv
XI2 CLKB G VDD VSS clk_inv
XSW VIN VOUT G VSS sw_nmos
XCS VOUT VSS cs_array
.ends th_plain
