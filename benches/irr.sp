rx60 irr: filter image rejection at the rf mixer inputs at 60 GHz
.option num_threads=1
.include ../spice/rx_core.spice
.include ../spice/rx60.spice

vcc vcc 0 {vdd}
ven en 0 {vdd}

* antenna drive, lo ports held at their dc bias
vrf rf_src 0 dc 0 ac 1
rrf rf_src rfin 50
rlop lop 0 50
rlon lon 0 50
rbbi bbip bbin 1k
rbbq bbqp bbqn 1k

xrx rfin lop lon bbip bbin bbqp bbqn en vcc 0 rx60

.control
ac lin 1 60g 60g
let i_in = v(xrx.ppf_ip) - v(xrx.ppf_in)
let q_in = v(xrx.ppf_qp) - v(xrx.ppf_qn)
let wanted = sqrt((real(i_in) - imag(q_in))^2 + (imag(i_in) + real(q_in))^2)
let image = sqrt((real(i_in) + imag(q_in))^2 + (imag(i_in) - real(q_in))^2)
let irr_db = db(wanted / image)
print irr_db
.endc
.end
