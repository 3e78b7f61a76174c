punch-buffer model, slew of the awake follower
* the conditions of the transistor step run, with the fitted model

* supplies, ADC load
vdd vdd 0 {vdd}
ven en 0 {vdd}
cadc out 0 4p

* VPRE driven through 1 kOhm with 10 pF, as a system drives it
vpre_src pre 0 0.9
rpre pre vpre 1k
cpre vpre 0 10p

* input steps from VPRE's level to the wake testbench's input and back behind 10 kOhm, 2 ns edges
vsrc src 0 pwl(0 0.9 1u 0.9 1.002u 1.05 4u 1.05 4.002u 0.9)
rsrc src in 10k

ndut in out en vpre vdd 0 punch_buffer_fit

.option reltol=1e-4
.control
set num_threads=1
save v(src) v(out)
tran 1n 7u 0 1n
write step_model.raw v(src) v(out)
.endc
.end
