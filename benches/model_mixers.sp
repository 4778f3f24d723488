rx60 model mixers: both mixer pairs in place, a 60.5-GHz antenna tone to a 500-MHz baseband, 1-ns settle and one 2-ns window
.option num_threads=1
.include header.spice
.include netlist.spice
.include rx60.spice
.param tone=60.5g lo=30g emf=6.3246m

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
save v(xrx.ppf_ip) v(xrx.ppf_in) v(xrx.ppf_qp) v(xrx.ppf_qn) v(xrx.if_ip) v(xrx.if_in) v(xrx.if_qp) v(xrx.if_qn) v(bbip) v(bbin) v(bbqp) v(bbqn)
+ v(xrx.xcore.xmixi_lo_p) v(xrx.xcore.xmixi_lo_n) v(xrx.xcore.xmixq_lo_p) v(xrx.xcore.xmixq_lo_n)
+ v(xrx.xcore.xmixi.lo_p) v(xrx.xcore.xmixi.lo_n) v(xrx.xcore.xmixq.lo_p) v(xrx.xcore.xmixq.lo_n)
+ v(xrx.xifi.lo_p) v(xrx.xifi.lo_n) v(xrx.xifq.lo_p) v(xrx.xifq.lo_n)
tran 1p 3n 0 1p
linearize
write mixers.raw
.endc
.end
