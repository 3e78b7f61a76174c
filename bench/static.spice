punch-buffer static error over the input range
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

* Tighten the Newton tolerances, because the spread is read to a few microvolts on a 1 V output.
.option reltol=1e-6 vntol=1e-9

.control
set num_threads=1

* step the input over the sensor range
let errors = vector(3)
let k = 0
foreach vin 0.9 1.05 1.2
  alter vsrc dc = $vin
  op
  let errors[k] = (v(out) - v(src))*1000
  let k = k + 1
end

* print each error and the spread
let error_low_mv = errors[0]
let error_mid_mv = errors[1]
let error_high_mv = errors[2]
let spread_mv = vecmax(errors) - vecmin(errors)
print error_low_mv error_mid_mv error_high_mv spread_mv
.endc
.end
