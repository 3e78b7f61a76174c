punch-buffer model fit, enable transient
* leaf blocks wired as the top level, with ammeters in the tail and sink returns and the KICK switch

* supplies, sensor behind 10 kOhm, ADC load
vdd vdd 0 {vdd}
vsrc src 0 1.05
rsrc src in 10k
cadc out 0 4p

* VPRE driven through 1 kOhm with 10 pF, with an ammeter at the pin
vpre_src pre 0 0.9
rpre pre pre_rc 1k
cpre pre_rc 0 10p
vpre vpre pre_rc 0

* enable at 100 ns, 2 ns edge through 200 Ohm
ven enp 0 pwl(0 0 100n 0 102n {vdd})
ren enp en 200

xcore in out out bias biasr stg1 tailc sinkc vdd 0 g7 kick pb_core
vtail tailc tail 0
vsink sinkc sink 0
xsleep en kick vpre out bias biasr stg1 tail sink vdd 0 done in pb_sleep
xkick en kick bias biasr stg1k vdd 0 done g7 pb_kick
vswitch stg1 stg1k 0

* Gear integration, since trapezoidal steps make the ammeter currents between the
* extracted blocks' wiring capacitance alternate from step to step
.option reltol=1e-4 method=gear
.control
set num_threads=1
save v(en) v(kick) v(out) v(vpre) v(stg1) i(vtail) i(vsink) i(vpre) i(vswitch)
tran 0.5n 1.1u 0 1n
write enable.raw v(en) v(kick) v(out) v(vpre) v(stg1) i(vtail) i(vsink) i(vpre) i(vswitch)
.endc
.end
