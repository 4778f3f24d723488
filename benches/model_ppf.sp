rx60 model ppf: filter outputs at the rf mixer inputs at the tone, loaded by the mixers
.option num_threads=1
.include header.spice
.include netlist.spice
.include rx60.spice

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
ac lin 1 60.25g 60.25g
let i_in = v(xrx.ppf_ip) - v(xrx.ppf_in)
let q_in = v(xrx.ppf_qp) - v(xrx.ppf_qn)
let ppf_i_re = real(i_in)
let ppf_i_im = imag(i_in)
let ppf_q_re = real(q_in)
let ppf_q_im = imag(q_in)
print ppf_i_re ppf_i_im ppf_q_re ppf_q_im
.endc
.end
