rx60 wake: enable off and on again with lo and rf running
.option num_threads=1
.include ../spice/rx_core.spice
.include ../spice/rx60.spice
.param tone=60.25g lo=30g emf=6.3246m
.param fall=1 rise=2

vcc vcc 0 {vdd}
ven en 0 pwl(0 {vdd} {fall} {vdd} {fall + 100p} 0 {rise} 0 {rise + 100p} {vdd})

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

* final gain, enable held high
save v(bbip) v(bbin)
tran 1p 24n 16n 1p
linearize
write ref.raw

* off at 2 ns, on again at 18 ns, windows to 126 ns and a little spare
alterparam fall=2n
alterparam rise=18n
reset
save `cat $ROOT/build/probes/hbt_nodes.txt` v(bbip) v(bbin) v(en)
tran 1p 128n 0 1p
write full.raw
linearize v(bbip) v(bbin) v(en)
write wave.raw
.endc
.end
