** A user's sampler for the switch's gate lookup (tests/gatenode.test), in xschem style: the clock PHI through
** two inverters, PHIB between them and G, the switch's gate, after them; the switch in a subcircuit of its own
** with its end dummies. Its row in spec/user_blocks.tsv names the gate G (the lookup finds it) or PHIB (a node
** inside the block, but not the switch's gate: refused before any run).
.subckt sampler2 VDDA GNDA PHI IN OUT
*.ipin PHI
*.ipin IN
*.opin OUT
*.iopin VDDA
*.iopin GNDA
x1 PHI PHIB VDDA GNDA inv2
x2 PHIB G VDDA GNDA inv2
x3 IN OUT G GNDA nsw2
.ends

.subckt inv2 A Y VP VN
XM1 Y A VP VP sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
XM2 Y A VN VN sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
.ends

.subckt nsw2 D S G B
XM1 S G D B sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 mult=1 m=1
XM2 S G D B sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 mult=1 m=1
XM3 D B D B sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 mult=1 m=1
XM4 D B D B sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 mult=1 m=1
.ends
.end
