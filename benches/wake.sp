rx60 wake: enable edges from a long sleep and from the on state, lo and rf running
.option num_threads=1 rshunt=1e12 klu
.include ../spice/rx_core.spice
.include ../spice/rx60.spice
.param tone=60.25g lo=30g emf=6.3246m
.param high=1 edge=6n

vcc vcc 0 {vdd}

* one 100-ps enable edge, away from the level held in the operating point
ven en 0 pwl(0 {high * vdd} {edge} {high * vdd} {edge + 100p} {vdd - high * vdd})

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

* on-state operating point, final gain from 2 to 6 ns, en falls at 6 ns
alterparam high=1
alterparam edge=6n
reset
save `cat $ROOT/build/probes/hbt_nodes.txt` v(bbip) v(bbin) v(bbqp) v(bbqn) v(en)
tran 1p 14.1n 0 1p
write fall_full.raw
linearize v(bbip) v(bbin) v(bbqp) v(bbqn) v(en)
write fall.raw

* en-low operating point, off window from 0 to 4 ns, en rises at 4 ns
alterparam high=0
alterparam edge=4n
reset
save `cat $ROOT/build/probes/hbt_nodes.txt` v(bbip) v(bbin) v(bbqp) v(bbqn) v(en)
tran 1p 28.1n 0 1p
write rise_full.raw
linearize v(bbip) v(bbin) v(bbqp) v(bbqn) v(en)
write rise.raw
.endc
.end
