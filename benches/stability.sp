rx60 stability: lna two-port from 1 to 150 GHz with its bias from the reference
.option num_threads=1

vcc vcc 0 {vdd}
ven en 0 {vdd}
xref en ib_lna ib_spl ib_rfi ib_rfq ib_ifi ib_ifq ib_lo vcc 0 reference
xlna port1 port2 ib_lna vcc 0 lna

* 50-ohm ports, the output port at the collector dc level so that it draws no bias
vport1 drive1 0 dc 0 ac 1
rport1 drive1 port1 50
vport2 drive2 0 dc {vdd} ac 0
rport2 drive2 port2 50

* s-parameters from two ac runs, because the sp analysis crashes on this kit's hbt
.control
ac lin 150 1g 150g
let s11 = 2 * v(port1) - 1
let s21 = 2 * v(port2)
alter vport1 ac = 0
alter vport2 ac = 1
ac lin 150 1g 150g
let s22 = 2 * v(port2) - 1
let s12 = 2 * v(port1)
let s11 = ac1.s11
let s21 = ac1.s21
let delta = s11 * s22 - s12 * s21
let cross = s22 - delta * conj(s11)
let mu = (1 - mag(s11)^2) / (mag(cross) + mag(s12 * s21))
let mu_min = vecmin(mu)
print mu_min
.endc
.end
