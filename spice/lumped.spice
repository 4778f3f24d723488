* lumped inductor and wire models for rx60

* inductor with the series resistance that gives q at f0
.subckt ind_q12 a b l=100p f0=60g q=12
l1 a m {l}
r1 m b {2*3.14159265*f0*l/q}
.ends ind_q12

* inter-block wire, one pi section
* 0.42 ph and 0.10 ff per um, about 65 ohm
.subckt wire a b vee len=50
c1 a vee {0.05f*len}
l1 a b {0.42p*len}
c2 b vee {0.05f*len}
.ends wire
