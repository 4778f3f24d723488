* inter-block wire, one pi section
* 0.42 ph and 0.10 ff per um, about 65 ohm
.subckt wire a b vee len=50
c1 a vee {0.05f*len}
l1 a b {0.42p*len}
c2 b vee {0.05f*len}
.ends wire
