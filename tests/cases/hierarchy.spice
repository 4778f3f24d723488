* two-level hierarchy with three hbts, for the netlist walker
.subckt pair a b tail vee
xq1 a in1 tail vee npn13G2 Nx=2
xq2 b in2 tail vee npn13G2 Nx=2
xr1 in1 in2 vee rppd w=1e-6 l=1e-6
.ends

.subckt rx60 rfin lop lon bbip bbin bbqp bbqn en vcc vee
xp bbip bbin mid vee pair
xq3 mid en vee vee npn13G2
+ Nx=1
.ends

.subckt core a b vee
xp a b mid vee pair
xq4 a mid vee vee npn13G2
.ends

.subckt top in vee
xc in out vee core
xq5 out in vee vee npn13G2
.ends
