rx60 lopath: impedance at the mixer quad bases from 1 to 300 GHz, receiver biased and enabled
.option num_threads=1 method=gear
.include ../spice/rx_core.spice
.include ../spice/rx60.spice

vcc vcc 0 {vdd}
ven en 0 {vdd}

* every port terminated, no drive
vrf rf_src 0 dc 0
rrf rf_src rfin 50
rlop lop 0 50
rlon lon 0 50
rbbi bbip bbin 1k
rbbq bbqp bbqn 1k

xrx rfin lop lon bbip bbin bbqp bbqn en vcc 0 rx60

* 100 uA pulled from the reference core's pmos gate line from 0.2 to 0.7 us of the check run,
* so that run ends in the started state; zero in .op and .ac
ikick xrx.xref.pgate 0 pwl(0 0 200n 0 210n 100u 700n 100u 800n 0)

* test currents into the quad bases, after the stoppers
irip 0 xrx.xcore.xmixi_lo_p dc 0 ac 0
irin 0 xrx.xcore.xmixi_lo_n dc 0 ac 0
irqp 0 xrx.xcore.xmixq_lo_p dc 0 ac 0
irqn 0 xrx.xcore.xmixq_lo_n dc 0 ac 0
iiip 0 xrx.xifi.lo_p dc 0 ac 0
iiin 0 xrx.xifi.lo_n dc 0 ac 0
iiqp 0 xrx.xifq.lo_p dc 0 ac 0
iiqn 0 xrx.xifq.lo_n dc 0 ac 0

.control
set filetype=binary
* the operating point must be the started state that the check run reaches from above
op
write op.raw i(vcc)
save i(vcc)
tran 2n 2u 0 20n
write started.raw

* one column of the impedance matrix for each injected net
save v(xrx.xcore.xmixi_lo_p) v(xrx.xcore.xmixi_lo_n) v(xrx.xcore.xmixq_lo_p) v(xrx.xcore.xmixq_lo_n) v(xrx.xifi.lo_p) v(xrx.xifi.lo_n) v(xrx.xifq.lo_p) v(xrx.xifq.lo_n)
foreach source irip irin irqp irqn iiip iiin iiqp iiqn
  alter $source ac = 1
  ac dec 100 1g 300g
  write $source
  alter $source ac = 0
end
.endc
.end
