punch-buffer power-down current
.include netlist/punch_buffer.spice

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

* one conversion, then sleep from 4 us
ven enp 0 pwl(0 0 1u 0 1.002u {vdd} 4u {vdd} 4.002u 0)
ren enp en 200

xdut in out en vpre vdd 0 punch_buffer

.control
set num_threads=1
save i(vdd) v(out)
tran 5n 30u 0 20n

* average the supply current late in sleep
meas tran ipd_avg avg i(vdd) from=20u to=30u
let ipd_na = -ipd_avg*1e9
print ipd_na
.endc
.end
