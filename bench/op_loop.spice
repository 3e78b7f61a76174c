punch-buffer bias loop with enable high
.include netlist/punch_buffer.spice

* forced start, released at time zero
.param bias_start=0 out_start=0
.ic v(xdut.bias)={bias_start} v(out)={out_start}

* supplies, enable tied to VDD
vdd vdd 0 {vdd}
ren vdd en 200

* VPRE driven through 1 kOhm with 10 pF, as a system drives it
vpre_src pre 0 0.9
rpre pre vpre 1k
cpre vpre 0 10p

* sensor behind 10 kOhm, ADC load
vsrc src 0 1.05
rsrc src in 10k
cadc out 0 4p

xdut in out en vpre vdd 0 punch_buffer

* gear integration, because trapezoidal ringing in the supply current outlives a forced start
.option method=gear

.control
set num_threads=1

* sweep the supply up, then down
dc vdd 0 2 0.01
dc vdd 2 0 -0.01

* compare the two sweeps over the supply range
foreach supply 1.2 1.4 1.62 1.8 1.98
  setplot dc1
  meas dc up find i(vdd) at=$supply
  setplot dc2
  meas dc down find i(vdd) at=$supply
  let up_ua = -dc1.up*1e6
  let down_ua = -down*1e6
  echo "vdd = $supply"
  print up_ua down_ua
end

* release from forced states at the corner supply
op
let high_bias = v(vdd) - 0.2
let high_out = v(vdd)
set bias_high = $&high_bias
set out_high = $&high_out
foreach bias_value 0 $bias_high
  foreach out_value 0 $out_high
    alterparam bias_start = $bias_value
    alterparam out_start = $out_value
    reset
    tran 10n 20u
    echo "start bias = $bias_value out = $out_value"
    meas tran supply_avg avg i(vdd) from=18u to=20u
    let supply_ua = -supply_avg*1e6
    let out_v = v(out)[length(v(out))-1]
    print supply_ua out_v
  end
end
.endc
.end
