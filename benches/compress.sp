rx60 compress: gain at -40 dBm and at -30 dBm input
.option num_threads=1 klu
.include ../spice/rx_core.spice
.include ../spice/rx60.spice
.param tone=60.25g lo=30g

vcc vcc 0 {vdd}
ven en 0 {vdd}

* -40 dbm, then -30 dbm from 8 ns, which is a whole number of rf cycles;
* the -30-dbm window starts 2 ns after the step
vrf_low rf_mid 0 sin(0 6.3246m {tone})
vrf_step rf_src rf_mid sin(0 13.675m {tone} 8n)
rrf rf_src rfin 50

vlop lop_src 0 sin(0 0.4472 {lo} 0 0 0)
vlon lon_src 0 sin(0 0.4472 {lo} 0 0 180)
rlop lop_src lop 50
rlon lon_src lon 50
rbbi bbip bbin 1k
rbbq bbqp bbqn 1k

xrx rfin lop lon bbip bbin bbqp bbqn en vcc 0 rx60

.control
set filetype=binary
save v(bbip) v(bbin) v(bbqp) v(bbqn)
tran 1p 14n 4n 1p
linearize
write wave.raw
.endc
.end
