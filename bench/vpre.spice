punch-buffer VPRE drive over one conversion
.include netlist/punch_buffer.spice

* input level, the highest by default, since sleep entry then returns the most charge
.param vin=1.2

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

* one conversion, 2.2 us awake from 1 us, then asleep, 2 ns edges through 200 Ohm
ven enp 0 pwl(0 0 1u 0 1.002u {vdd} 3.2u {vdd} 3.202u 0)
ren enp en 200

* ADC sampling capacitance
cadc out 0 4p

xdut in out en vpre vdd 0 punch_buffer

.option reltol=1e-4
.control
set num_threads=1
save v(en) v(out) i(vpre)
tran 1n 7u 0 2n

* find both enable edges
let half_vdd = vecmax(v(en))/2
meas tran en_rise when v(en)=$&half_vdd rise=1
meas tran en_fall when v(en)=$&half_vdd fall=1
let rise_end = en_rise + 2u
let fall_end = en_fall + 2u

* take the largest running charge after each edge, in either sign
let charge_pc = integ(i(vpre))*1e12
meas tran wake_start find charge_pc at=$&en_rise
meas tran wake_high max charge_pc from=$&en_rise to=$&rise_end
meas tran wake_low min charge_pc from=$&en_rise to=$&rise_end
meas tran sleep_start find charge_pc at=$&en_fall
meas tran sleep_high max charge_pc from=$&en_fall to=$&fall_end
meas tran sleep_low min charge_pc from=$&en_fall to=$&fall_end
let wake_charge_pc = wake_high - wake_start
if wake_start - wake_low > wake_charge_pc
  let wake_charge_pc = wake_start - wake_low
end
let sleep_charge_pc = sleep_high - sleep_start
if sleep_start - sleep_low > sleep_charge_pc
  let sleep_charge_pc = sleep_start - sleep_low
end
print wake_charge_pc sleep_charge_pc

* measure the largest VPRE current of the conversion
meas tran current_high max i(vpre) from=$&en_rise to=7u
meas tran current_low min i(vpre) from=$&en_rise to=7u
let peak_ua = current_high*1e6
if -current_low > current_high
  let peak_ua = -current_low*1e6
end
print peak_ua

* time from EN fall until OUT last enters 1 mV above VPRE
meas tran out_returned when v(out)=0.901 fall=last
let return_ns = (out_returned - en_fall)*1e9
print return_ns
.endc
.end
