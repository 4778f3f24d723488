rx60 startup: supply ramp from zero with enable high, an enable toggle, then a reference state reached from above
.option num_threads=1 method=gear reltol=1e-4 rshunt=1e12
.include ../spice/rx_core.spice
.include ../spice/rx60.spice

* 10-us supply ramp, enable follows the supply, low from 12 to 14 us
* gear integration, because trap stalls an hbt at near-zero current on the ramp
vcc vcc 0 pwl(0 0 10u {vdd})
ven en 0 pwl(0 0 10u {vdd} 12u {vdd} 12.0001u 0 14u 0 14.0001u {vdd})

* 100 uA pulled from the reference core's pmos gate line from 16.2 to 16.7 us, so the
* core runs above its own state and falls back into it, never into a lower one
ikick xrx.xref.pgate 0 pwl(0 0 16.2u 0 16.3u 100u 16.7u 100u 16.8u 0)

* lo and rf ports terminated, no drive
vrf rf_src 0 dc 0
rrf rf_src rfin 50
rlop lop 0 50
rlon lon 0 50
rbbi bbip bbin 1k
rbbq bbqp bbqn 1k

xrx rfin lop lon bbip bbin bbqp bbqn en vcc 0 rx60

.control
set filetype=binary
save `cat $ROOT/build/probes/hbt_nodes.txt` v(en) i(vcc)
tran 2n 19.1u 0 20n uic
write wave.raw
.endc
.end
