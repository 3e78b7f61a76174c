punch-buffer model, duty-cycled conversions
* the fitted model through a schedule of conversions, each from sleep

* supply
vdd vdd 0 {vdd}

* VPRE driven through 1 kOhm with 10 pF, as a system drives it
vpre_src pre 0 0.9
rpre pre vpre 1k
cpre vpre 0 10p

* sensor and enable sources of the schedule, and its stop time tstop
.include schedule.spice

* sensor behind 10 kOhm, enable through 200 Ohm, ADC load
rsrc src in 10k
ren enp en 200
cadc out 0 4p

ndut in out en vpre vdd 0 punch_buffer_fit

.option reltol=1e-4
.control
set num_threads=1
save v(en) v(out) v(src)

* The enable source has a corner at every sample instant, so OUT is solved there and
* not interpolated. At tt a 1 ns step limit moved no sample by more than 1 nV and the
* lowest OUT by 7 uV.
tran 2n $&tstop 0 10n
write conversions.raw v(en) v(out) v(src)
.endc
.end
