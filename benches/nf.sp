rx60 nf: noise figure of the lna through the filter at 60 GHz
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
noise v(xrx.ppf_ip, xrx.ppf_in) vrf lin 1 60g 60g 1
setplot noise1
let total = onoise_spectrum^2
let source = onoise_rrf^2
let nf_db = 10 * log10(1 + (total - source) / (source * 290 / ($temp + 273.15)))
print nf_db
.endc
.end
