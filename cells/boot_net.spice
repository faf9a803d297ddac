* boot_net: the bootstrap network of th_boot (VLSI Data Conversion Circuits, Lecture 7, Gate Boosted
* Switches - 1, slide 41:47), every device but the capacitor and the clock inverters. Ports: supplies, the
* two clock phases it needs (CK high in track, CKB2 high in hold, one inverter after CKB), the input, the
* switch gate G, and the bootstrap capacitor's plates (X bottom, Y top). Its working is told in
* th_boot.spice, which places it. M and P are internal.
* The pfets XM3 and XM8 have their body on Y, in an n-well of their own; XM5 sits in a second n-well on VDD.
.subckt boot_net VDD VSS CK CKB2 VIN G X Y
XM3 Y G VDD Y sky130_fd_pr__pfet_01v8 w=1 l=0.15
XM12 X CKB2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMA G Y M VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM7 M VDD CK VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XM8 G P Y Y sky130_fd_pr__pfet_01v8 w=0.5 l=0.3
XM11 X G VIN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XM5 P CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XM9 P G X VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XM10 P CK X VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends boot_net
