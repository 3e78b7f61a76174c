punch-buffer wake-up from sleep
.include netlist/punch_buffer.spice

* supplies
vdd vdd 0 {vdd}
vpre vpre 0 0.9

* sensor behind 10 kOhm
vsrc src 0 1.05
rsrc src in 10k

* enable, 2 ns edge through 200 Ohm at 1 us
ven enp 0 pwl(0 0 1u 0 1.002u {vdd})
ren enp en 200

* ADC sampling capacitance
cadc out 0 4p

xdut in out en vpre vdd 0 punch_buffer

.option reltol=1e-4
.control
set num_threads=1
save v(en) v(out) i(vdd)
tran 1n 9u 0 2n

* write settling record
write wake.raw v(en) v(out)

* measure active current after settling
meas tran idd_avg avg i(vdd) from=7u to=9u
let idd_ua = -idd_avg*1e6
print idd_ua

* measure OUT dip after the enable edge
meas tran out_min min v(out) from=1u to=9u
let out_min_v = out_min
print out_min_v
.endc
.end
