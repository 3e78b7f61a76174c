punch-buffer charge drawn from a sensor node, five conversions
.include netlist/punch_buffer.spice

* conversion timing, the sample 2 us after each enable edge and before EN falls
.param ten1=1u tawake=2.2u tsleep=2u
.param vsense=1.05
.csparam vsense={vsense}
.csparam ten1={ten1}
.csparam tawake={tawake}
.csparam tsleep={tsleep}

* supplies, VPRE behind 1 kOhm with 10 pF
vdd vdd 0 {vdd}
vpre_src vpre_drive 0 0.9
rpre vpre_drive vpre 1k
cpre vpre 0 10p

* sensor node behind 100 kOhm with 10 pF, pin current read on the bench side
vsensor sensor_src 0 {vsense}
rsensor sensor_src sensor 100k
csensor sensor 0 10p
vpin sensor in 0

* enable pulses, 2 ns edges through 200 Ohm
ven enp 0 pulse(0 {vdd} {ten1} 2n 2n {tawake-2n} {tawake+tsleep} 5)
ren enp en 200

* ADC sampling capacitance
cadc out 0 4p

xdut in out en vpre vdd 0 punch_buffer

.option reltol=1e-4
.control
set num_threads=1
save v(sensor) v(out) i(vpin)
let period = tawake + tsleep
let stop = ten1 + 5*period + 0.1u
tran 1n $&stop 0 2n

* integrate the pin current into charge in fC
let charge_fc = integ(i(vpin))*1e15
let in_charge_fc = 0
let node_error_mv = 0
let out_error_mv = 0

* restart the integral at the enable edge and at EN fall, sample 2 us after the edge
let k = 1
while k le 5
  set window = "$&k"
  let edge = ten1 + (k - 1)*period
  let sample = edge + 1n + 2u
  let fall = edge + tawake
  let fall_end = fall + 2u
  meas tran wake_start find charge_fc at=$&edge
  meas tran wake_high max charge_fc from=$&edge to=$&sample
  meas tran wake_low min charge_fc from=$&edge to=$&sample
  meas tran sleep_start find charge_fc at=$&fall
  meas tran sleep_high max charge_fc from=$&fall to=$&fall_end
  meas tran sleep_low min charge_fc from=$&fall to=$&fall_end
  meas tran node_sample find v(sensor) at=$&sample
  meas tran out_sample find v(out) at=$&sample

  * take the larger excursion of each running integral
  let wake_fc = wake_high - wake_start
  if wake_start - wake_low > wake_fc
    let wake_fc = wake_start - wake_low
  end
  let sleep_fc = sleep_high - sleep_start
  if sleep_start - sleep_low > sleep_fc
    let sleep_fc = sleep_start - sleep_low
  end
  let node_mv = abs(node_sample - vsense)*1000
  let out_mv = abs(out_sample - vsense)*1000
  echo wake{$window}_fc = $&wake_fc
  echo sleep{$window}_fc = $&sleep_fc
  echo node{$window}_mv = $&node_mv
  echo out{$window}_mv = $&out_mv

  * keep the worst window
  if wake_fc > in_charge_fc
    let in_charge_fc = wake_fc
  end
  if sleep_fc > in_charge_fc
    let in_charge_fc = sleep_fc
  end
  if node_mv > node_error_mv
    let node_error_mv = node_mv
  end
  if out_mv > out_error_mv
    let out_error_mv = out_mv
  end
  let k = k + 1
end
print in_charge_fc node_error_mv out_error_mv
.endc
.end
