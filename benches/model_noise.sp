rx60 model noise: lna through the filter at 60.25 GHz, and the mixers' baseband noise with the lo held static
.option num_threads=1
.include header.spice
.include netlist.spice
.include rx60.spice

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
noise v(xrx.ppf_ip, xrx.ppf_in) vrf lin 1 60.25g 60.25g 1
setplot noise1
let front_total = onoise_spectrum^2
let front_source = onoise_rrf^2
print front_total front_source
setplot const
noise v(bbip, bbin) vrf lin 1 250meg 250meg 1
setplot noise2
let mixer_total = onoise_spectrum^2
print mixer_total
.endc
.end
