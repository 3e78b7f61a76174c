punch-buffer core open-loop gain

* supplies
vdd vdd 0 {vdd}

* common mode behind 10 kOhm
vcm_src src 0 dc {vcm}
rsrc src inp 10k

* close the loop at DC only, so that the drive on INM sees the open loop
lfb out inm 1g
cdrive inm drive 1
vdrive drive 0 dc 0 ac 1

* kit footers held on, as pb_sleep's when awake
xtailfoot tail vdd 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkfoot sink vdd 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ADC sampling capacitance
cadc out 0 4p

xcore inp inm out bias biasr stg1 tail sink vdd 0 g7 0 pb_core

.control
set num_threads=1
ac dec 10 1 1e3

* report the gain of the inverting input, only with its sign right
let forward = v(out)/v(inm)
let forward_1hz = forward[0]
if real(forward_1hz) < 0
  let gain_db = db(forward_1hz)
  print gain_db
else
  echo "OUT moves with INM at 1 Hz: no gain figure"
end
.endc
.end
