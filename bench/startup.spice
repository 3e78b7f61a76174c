punch-buffer start-up from a supply ramp, enable high
.include netlist/punch_buffer.spice

* supply ramp of tramp from zero, enable tied to the supply
vdd vdd 0 pwl(0 0 {tramp} {vdd})
ven en_src 0 pwl(0 0 {tramp} {vdd})
ren en_src en 200

* VPRE driven through 1 kOhm with 10 pF, as a system drives it
vpre_src pre 0 0.9
rpre pre vpre 1k
cpre vpre 0 10p

* sensor behind 10 kOhm, ADC load
vsrc src 0 1.05
rsrc src in 10k
cadc out 0 4p

xdut in out en vpre vdd 0 punch_buffer

.option reltol=1e-4
.control
set num_threads=1
save v(out) v(vdd) v(src)
tran 2n 1.01m 0 1u
* read the output 5 us after the ramp ends
meas tran vdd_final find v(vdd) at=1.01m
let vdd_top = vdd_final - 1e-6
meas tran ramp_end when v(vdd)=$&vdd_top rise=1
let sample = ramp_end + 5e-6
meas tran out_late find v(out) at=$&sample
meas tran in_late find v(src) at=$&sample
let error_mv = abs(out_late - in_late)*1000
print error_mv
.endc
.end
