punch-buffer wake-up from sleep
.include netlist/punch_buffer.spice

* input level, overridden by the rows that wake to another level
.param vin=1.05

* supply
vdd vdd 0 {vdd}

* VPRE driven through 1 kOhm with 10 pF, with an ammeter at the pin
vpre_src pre 0 0.9
rpre pre pre_rc 1k
cpre pre_rc 0 10p
vpre vpre pre_rc 0

* sensor behind 10 kOhm
vsrc src 0 {vin}
rsrc src in 10k

* enable, 2 ns edge through 200 Ohm at 1 us
* The run starts from the sleep operating point, so OUT rests at VPRE before the edge,
* as the excursion figure needs. VPRE's 10 ns time constant leaves it settled long before.
ven enp 0 pwl(0 0 1u 0 1.002u {vdd})
ren enp en 200

* ADC sampling capacitance
cadc out 0 4p

xdut in out en vpre vdd 0 punch_buffer

.option reltol=1e-4
.control
set num_threads=1
save v(en) v(out) v(in) v(vpre) i(vdd) v(xdut.kick) v(xdut.biasr) v(xdut.g7) i(vpre) v(xdut.xsleep.hold)
tran 1n 9u 0 2n

* write settling, KICK, pin and VPRE current record
write wake.raw v(en) v(out) v(xdut.kick) i(vpre) v(in) v(vpre)

* measure active current after settling
meas tran idd_avg avg i(vdd) from=7u to=9u
let idd_ua = -idd_avg*1e6
print idd_ua

* measure OUT dip after the enable edge
meas tran out_min min v(out) from=1u to=9u
let out_min_v = out_min
print out_min_v

* compare BIASR and the M7 gate with their values at the end of the run
let half_vdd = vecmax(v(en))/2
meas tran en_edge when v(en)=$&half_vdd rise=1
meas tran kick_end when v(xdut.kick)=$&half_vdd fall=1
let edge_2us = en_edge + 2e-6
meas tran g7_final avg v(xdut.g7) from=8.8u to=9u
meas tran g7_release find v(xdut.g7) at=$&kick_end
meas tran g7_2us find v(xdut.g7) at=$&edge_2us
meas tran biasr_final avg v(xdut.biasr) from=8.8u to=9u
meas tran biasr_release find v(xdut.biasr) at=$&kick_end
let g7_release_mv = (g7_release - g7_final)*1000
let g7_2us_mv = (g7_2us - g7_final)*1000
let biasr_release_mv = (biasr_release - biasr_final)*1000
print g7_release_mv g7_2us_mv biasr_release_mv

* measure the lowest gate drive of the output hold while KICK lasts
meas tran hold_min_v min v(xdut.xsleep.hold) from=$&en_edge to=$&kick_end
print hold_min_v
.endc
.end
