punch-buffer input offset, one mismatch sample
.include netlist/punch_buffer.spice

* supplies and enable held high
vdd vdd 0 {vdd}
ven enp 0 {vdd}
ren enp en 200

* VPRE driven through 1 kOhm with 10 pF, as a system drives it
vpre_src pre 0 0.9
rpre pre vpre 1k
cpre vpre 0 10p

* sensor behind 10 kOhm, ADC load
vsrc src 0 1.05
rsrc src in 10k
cadc out 0 4p

xdut in out en vpre vdd 0 punch_buffer

.control
set num_threads=1
op
let offset_mv = (v(out) - v(src))*1000
print offset_mv
.endc
.end
