rx60 model if: the antenna idle, one line injected at both if nodes, 0.5-ns settle and one 1-ns window
.option num_threads=1
* default solver: with klu the operating point of seed 3 fails on this deck,
* and the default solver costs no more time here
.include header.spice
.include netlist.spice
.include rx60_if.spice
.param line=31g qphase=-90 nphase=180 lo=30g amp=0.16

vcc vcc 0 {vdd}
ven en 0 {vdd}

* antenna idle behind 50 ohm
vrf rf_src 0 dc 0
rrf rf_src rfin 50

* lo, 0 dbm available differential
vlop lop_src 0 sin(0 0.4472 {lo} 0 0 0)
vlon lon_src 0 sin(0 0.4472 {lo} 0 0 180)
rlop lop_src lop 50
rlon lon_src lon 50

rbbi bbip bbin 1k
rbbq bbqp bbqn 1k

xrx rfin lop lon bbip bbin bbqp bbqn en vcc 0 if_ip if_in if_qp if_qn rx60

* each line enters through 5.2 kohm per side, against about 270 ohm from each if
* node to ground, so the tanks and shunts still set the node impedance; the
* sources sit at vdd so that only a few microamperes of dc reach the tanks
vinj_ip inj_ip 0 sin({vdd} {amp} {line} 0 0 0)
vinj_in inj_in 0 sin({vdd} {amp} {line} 0 0 {nphase})
vinj_qp inj_qp 0 sin({vdd} {amp} {line} 0 0 {qphase})
vinj_qn inj_qn 0 sin({vdd} {amp} {line} 0 0 {qphase + nphase})
xinj_ip inj_ip if_ip 0 rppd w=1u l=20u m=1 b=0
xinj_in inj_in if_in 0 rppd w=1u l=20u m=1 b=0
xinj_qp inj_qp if_qp 0 rppd w=1u l=20u m=1 b=0
xinj_qn inj_qn if_qn 0 rppd w=1u l=20u m=1 b=0

.control
set filetype=binary
save v(if_ip) v(if_in) v(if_qp) v(if_qn) v(bbip) v(bbin) v(bbqp) v(bbqn)
+ v(xrx.xifi.lo_p) v(xrx.xifi.lo_n) v(xrx.xifq.lo_p) v(xrx.xifq.lo_n)
tran 1p 1.5n 0 1p
linearize
write if.raw
.endc
.end
