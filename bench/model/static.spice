punch-buffer model fit, static follower and sleep current
* leaf blocks wired as the top level, with ammeters in the tail and sink returns

* supplies, sensor behind 10 kOhm, ADC load
vdd vdd 0 {vdd}
vsrc src 0 1.05
rsrc src in 10k
cadc out 0 4p

* VPRE driven through 1 kOhm with 10 pF, as a system drives it
vpre_src pre 0 0.9
rpre pre vpre 1k
cpre vpre 0 10p

* enable held high for the follower, switched low for sleep
ven en 0 {vdd}

* load current on OUT, stepped to read M6's transconductance
iload out 0 dc 0

xcore in out out bias biasr stg1 tailc sinkc vdd 0 g7 kick pb_core
vtail tailc tail 0
vsink sinkc sink 0
xsleep en kick vpre out bias biasr stg1 tail sink vdd 0 done in pb_sleep
xkick en kick bias biasr stg1 vdd 0 done g7 pb_kick

.option reltol=1e-4
.control
set num_threads=1

* sweep the input over its range, awake
dc vsrc 0.9 1.2 0.15
let follower_error = v(out) - v(in)
let tail_current = i(vtail)
let sink_current = i(vsink)
let supply_current = -i(vdd)
write static.raw v(in) v(out) v(stg1) follower_error tail_current sink_current supply_current

* draw 0.5 uA more, then 0.5 uA less, from OUT at 1.05 V; a central difference, as M6
* is exponential and a one-sided step of 1 uA overstates its gm by 5 % at ss_cold
alter iload dc 0.5u
dc vsrc 1.05 1.05 0.1
echo "loaded_stage = $&v(stg1)"
alter iload dc -0.5u
dc vsrc 1.05 1.05 0.1
echo "relieved_stage = $&v(stg1)"
alter iload dc 0

* average the supply current in sleep
alter ven dc 0
tran 5n 3u 0 20n
meas tran sleep_avg avg i(vdd) from=2u to=3u
let sleep_current = -sleep_avg
print sleep_current
.endc
.end
