* rx_core, extracted by Magic
.subckt rx_core inp inn loip loin loqp loqn ifip ifin ifqp ifqn pip pin pqp pqn ibias vcc vee
X0 xmixi_lo_p xmixi_lo_couple_p vee rppd l=0.5u w=4u b=0
Cw0 ifip xmixi_lo_p 4.0e-16
Cw1 xmixi_lo_p ifip 2.0e-16
Cw2 ifin xmixi_lo_p 1.5e-16
Cw3 ifip xmixi_lo_n 5.0e-17
Cw4 xmixi_lo_n ifin 0.12f
Cw5 loip vee 3.0e-15
Cw6 loip loin 1.0e-15
Cw7 loin vee 2.5e-15
Cw8 ifqp xmixq_lo_p 1.3e-16
Cw9 ifqn xmixq_lo_p 1.3e-16
Cw10 ifqp xmixq_lo_n 1.1e-16
Cw11 ifqn xmixq_lo_n 1.4e-16
Cw12 loqp vee 3.2e-15
Cw13 loqn vee 3.3e-15
Cw14 loqn loqp 4.0e-16
Cw15 xmixi_lo_couple_p vee 11.2f
Cw16 vee xmixi_lo_couple_n 1.62e-14
Cw17 xmixi_lo_couple_p xmixi_lo_couple_n 0.3f
Cw18 xmixq_lo_couple_p vee 11.0f
Cw19 xmixq_lo_couple_n vee 11.6f
Cw20 xmixi_quad_p vee 5.0f
Cw21 xmixi_quad_n vcc 5.2f
.ends rx_core
