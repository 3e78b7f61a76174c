punch-buffer model, enable transient
* the conditions of the transistor enable run, with the fitted model

* supplies, sensor behind 10 kOhm, ADC load
vdd vdd 0 {vdd}
vsrc src 0 1.05
rsrc src in 10k
cadc out 0 4p

* VPRE driven through 1 kOhm with 10 pF, as a system drives it
vpre_src pre 0 0.9
rpre pre vpre 1k
cpre vpre 0 10p

* enable at 100 ns, 2 ns edge through 200 Ohm
ven enp 0 pwl(0 0 100n 0 102n {vdd})
ren enp en 200

ndut in out en vpre vdd 0 punch_buffer_fit

.option reltol=1e-4
.control
set num_threads=1
save v(en) v(out) v(ndut#stg1)
tran 0.5n 1.1u 0 1n
write enable_model.raw v(en) v(out) v(ndut#stg1)
.endc
.end
