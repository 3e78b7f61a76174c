punch-buffer model, settled follower
* the model awake with EN held high, swept a little past the input range

* supply
vdd vdd 0 {vdd}

* VPRE driven through 1 kOhm with 10 pF, as a system drives it
vpre_src pre 0 0.9
rpre pre vpre 1k
cpre vpre 0 10p

* sensor behind 10 kOhm, ADC load
vsrc src 0 1.05
rsrc src in 10k
cadc out 0 4p

ven en 0 {vdd}

ndut in out en vpre vdd 0 punch_buffer_fit

.option reltol=1e-4
.control
set num_threads=1
dc vsrc 0.89 1.21 1m
write settled.raw v(src) v(out)
.endc
.end
