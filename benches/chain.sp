rx60 chain: 60.25-GHz tone at -40 dBm to baseband I and Q
.option num_threads=1 klu
.include ../spice/rx_core.spice
.include ../spice/rx60.spice
.param tone=60.25g lo=30g emf=6.3246m

vcc vcc 0 {vdd}
ven en 0 {vdd}

* antenna, -40 dbm available from 50 ohm
vrf rf_src 0 sin(0 {emf} {tone})
rrf rf_src rfin 50

* lo, 0 dbm available differential
vlop lop_src 0 sin(0 0.4472 {lo} 0 0 0)
vlon lon_src 0 sin(0 0.4472 {lo} 0 0 180)
rlop lop_src lop 50
rlon lon_src lon 50

rbbi bbip bbin 1k
rbbq bbqp bbqn 1k

xrx rfin lop lon bbip bbin bbqp bbqn en vcc 0 rx60

.control
set filetype=binary
save `cat $ROOT/build/probes/hbt_nodes.txt` v(bbip) v(bbin) v(bbqp) v(bbqn) i(vcc) v(xrx.if_ip) v(xrx.if_in) v(xrx.if_qp) v(xrx.if_qn)
tran 1p 20n 4n 1p
linearize
write wave.raw
.endc
.end
