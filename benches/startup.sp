rx60 startup: supply ramp from zero with enable high, an enable toggle, a reference state reached from above, then a slow supply ramp from zero with enable held low
.option num_threads=1 method=gear reltol=1e-4 rshunt=1e12
.include ../spice/rx_core.spice
.include ../spice/rx60.spice

* first run: 10-us supply ramp, enable follows the supply, low from 12 to 14 us
* gear integration, because trap stalls an hbt at near-zero current on the ramp
* the supply level as a vector, for the second run's alter lines
.csparam vdd={vdd}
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
save `cat $ROOT/build/probes/hbt_nodes.txt` v(en) v(vcc) i(vcc)
tran 2n 19.1u 0 20n uic
write wave.raw
* second run, again from zero: a 50-us supply ramp, the fastest rated with enable low,
* enable held low through it and raised 2 us after it, and no kick. At most 50-ns steps:
* the peaks read within 1 mV of 20-ns steps, and with 100-ns steps the run stopped with
* "timestep too small" 20 ns after the enable edge at ffmos_cold_high
alter @vcc[pwl] = [ 0 0 50u $&vdd ]
alter @ven[pwl] = [ 0 0 52u 0 52.0001u $&vdd ]
alter @ikick[pwl] = [ 0 0 55u 0 ]
tran 2n 55u 0 50n uic
write wave_low.raw
.endc
.end
