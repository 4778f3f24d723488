rx60 s11: input match from 58 to 62 GHz
.option num_threads=1
.include ../spice/rx_core.spice
.include ../spice/rx60.spice

vcc vcc 0 {vdd}
ven en 0 {vdd}

vrf rf_src 0 dc 0 ac 1
rrf rf_src rfin 50
rlop lop 0 50
rlon lon 0 50
rbbi bbip bbin 1k
rbbq bbqp bbqn 1k

xrx rfin lop lon bbip bbin bbqp bbqn en vcc 0 rx60

.control
ac lin 41 58g 62g
let s11 = 2 * v(rfin) - 1
let loss = -db(s11)
let return_loss_db = vecmin(loss)
print return_loss_db
.endc
.end
