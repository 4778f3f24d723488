* lumped inductor with the series resistance that gives q at f0
.subckt ind_q12 a b l=100p f0=60g q=12
l1 a m {l}
r1 m b {2*3.14159265*f0*l/q}
.ends ind_q12
