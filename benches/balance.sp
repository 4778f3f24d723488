rx60 balance: common mode against differential at the filter outputs, 60.25 GHz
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
ac lin 1 60.25g 60.25g
let i_dm = v(xrx.ppf_ip) - v(xrx.ppf_in)
let q_dm = v(xrx.ppf_qp) - v(xrx.ppf_qn)
let i_cm = (v(xrx.ppf_ip) + v(xrx.ppf_in)) / 2
let q_cm = (v(xrx.ppf_qp) + v(xrx.ppf_qn)) / 2
let cm_i_db = db(mag(i_cm) / mag(i_dm))
let cm_q_db = db(mag(q_cm) / mag(q_dm))
let split_db = db(mag(v(xrx.spl_p)) / mag(v(xrx.spl_n)))
let cm_db = max(cm_i_db, cm_q_db)
print cm_i_db cm_q_db split_db cm_db
.endc
.end
