punch-buffer input offset, one mismatch sample
.include netlist/punch_buffer.spice

* supplies and enable held high
vdd vdd 0 {vdd}
vpre vpre 0 0.9
ven enp 0 {vdd}
ren enp en 200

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
