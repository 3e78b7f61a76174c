punch-buffer model, wake-up from sleep
* the conditions of the wake testbench, with the fitted model in place of the transistors

* supply
vdd vdd 0 {vdd}

* VPRE driven through 1 kOhm with 10 pF, as a system drives it
vpre_src pre 0 0.9
rpre pre vpre 1k
cpre vpre 0 10p

* sensor behind 10 kOhm
vsrc src 0 1.05
rsrc src in 10k

* enable, 2 ns edge through 200 Ohm at 1 us
ven enp 0 pwl(0 0 1u 0 1.002u {vdd})
ren enp en 200

* ADC sampling capacitance
cadc out 0 4p

ndut in out en vpre vdd 0 punch_buffer_fit

.option reltol=1e-4
.control
set num_threads=1
save v(en) v(out)
tran 1n 9u 0 2n
write wake_model.raw v(en) v(out)
.endc
.end
