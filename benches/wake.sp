rx60 wake: enable edges from a long sleep, lo and rf running
.option num_threads=1 klu
.include ../spice/rx_core.spice
.include ../spice/rx60.spice
.param tone=60.25g lo=30g emf=6.3246m

vcc vcc 0 {vdd}

* en-low operating point, off window from 0 to 4 ns, 100-ps edges at 4 ns and 28.1 ns
ven en 0 pwl(0 0 4n 0 4.1n {vdd} 28.1n {vdd} 28.2n 0)

vrf rf_src 0 sin(0 {emf} {tone})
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
save `cat $ROOT/build/probes/hbt_nodes.txt` v(bbip) v(bbin) v(bbqp) v(bbqn) v(en)
tran 1p 34.2n 0 1p
write wake_full.raw
linearize v(bbip) v(bbin) v(bbqp) v(bbqn) v(en)
write wake.raw
.endc
.end
