punch-buffer follower operating point at three inputs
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

* corner temperature as a voltage, for the thermal voltage
btemp temperature 0 v = temper

.control
set num_threads=1

* step the input over the sensor range
foreach vin 0.9 1.05 1.2
  alter vsrc dc = $vin
  op
  let stg1_minus_bias_mv = (v(xdut.stg1) - v(xdut.bias))*1000
  let thermal_v = 8.617333e-5*(v(temperature) + 273.15)
  let vds1_ut = (v(xdut.bias) - v(xdut.xcore.cs))/thermal_v
  let vds2_ut = (v(xdut.stg1) - v(xdut.xcore.cs))/thermal_v
  let out_minus_in_mv = (v(out) - v(src))*1000
  let supply_ua = -i(vdd)*1e6
  echo "vin = $vin"
  print stg1_minus_bias_mv vds1_ut vds2_ut out_minus_in_mv supply_ua
  show m : gm gds gmbs id
end
.endc
.end
