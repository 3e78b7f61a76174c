punch-buffer model fit, loop gain at 1.05 V
* leaf blocks wired as the top level, with INM brought out to break the loop, STG1 to probe
* it and an ammeter in M7's return

* supplies
vdd vdd 0 {vdd}
ven enp 0 {vdd}
ren enp en 200

* VPRE driven through 1 kOhm with 10 pF, as a system drives it
vpre_src pre 0 0.9
rpre pre vpre 1k
cpre vpre 0 10p

* closed follower with Middlebrook probe between OUT and INM
vsrc src 0 1.05
rsrc src in 10k
cadc out 0 4p
vprobe inm out dc 0 ac 0
iprobe 0 out dc 0 ac 0
xcore in inm out bias biasr stg1 tail sinkc vdd 0 g7 kick pb_core
vsink sinkc sink 0
xsleep en kick vpre out bias biasr stg1 tail sink vdd 0 done in pb_sleep
xkick en kick bias biasr stg1 vdd 0 done g7 pb_kick

.option reltol=1e-4
.control
set num_threads=1

* run voltage injection, then current injection
alter @vprobe[acmag]=1
ac dec 40 1 1g
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1 1g

* combine the two injections (Middlebrook)
let return_voltage = -ac1.v(out)/ac1.v(inm)
let load_current = -ac2.i(vprobe)
let return_current = (1 - load_current)/load_current
let loop_gain = (return_voltage*return_current - 1)/(return_voltage + return_current + 2)

* keep the stage responses to the input error of the voltage injection
let first_stage = -ac1.v(stg1)/ac1.v(inm)
let open_loop = -ac1.v(out)/ac1.v(inm)

* split M7's current between INM, through the replica, and OUT, on its drain; the two
* injections move INM and OUT in different ratios
let crossed = ac1.v(inm)*ac2.v(out) - ac2.v(inm)*ac1.v(out)
let replica = (ac1.i(vsink)*ac2.v(out) - ac2.i(vsink)*ac1.v(out))/crossed
write loop.raw loop_gain first_stage open_loop replica
.endc
.end
