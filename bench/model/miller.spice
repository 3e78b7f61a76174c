punch-buffer model fit, Miller network devices
* the Miller resistor and capacitors of pb_core, copied from the netlist under test into pb_miller

* resistor alone, then capacitors alone, each driven by a 1 V ac source
vstage stage 0 dc 0 ac 1
vzero zero 0 dc 0 ac 0
vout out 0 dc 0 ac 0
xmiller stage zero out 0 pb_miller

.control
set num_threads=1
ac lin 1 1k 1k
let resistance = 1/abs(i(vstage))
echo "miller_resistance = $&resistance"
alter @vstage[acmag]=0
alter @vzero[acmag]=1
ac lin 1 1meg 1meg
let capacitance = abs(i(vout))/(2*pi*1e6)
echo "miller_capacitance = $&capacitance"
.endc
.end
