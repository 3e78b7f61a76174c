punch-buffer loop gain, CMRR and PSRR at vcm

* leaf blocks wired as the top level, with INM brought out to break the loop
.subckt buffer_split IN OUT INM EN VPRE VDD VSS
xcore IN INM OUT BIAS BIASR STG1 TAIL SINK VDD VSS G7 KICK pb_core
xsleep EN KICK VPRE OUT BIAS BIASR STG1 TAIL SINK VDD VSS DONE IN pb_sleep
xkick EN KICK BIAS BIASR STG1 VDD VSS DONE G7 pb_kick
.ends buffer_split

* supplies, VDD carries the PSRR stimulus
vdd vdd 0 dc {vdd} ac 0
ven enp 0 {vdd}
ren enp en 200

* VPRE of each follower driven through 1 kOhm with 10 pF, as a system drives it
vpre_src pre 0 0.9
rpre pre vpre 1k
cpre vpre 0 10p
rpre_open pre cvpre 1k
cpre_open cvpre 0 10p

* closed follower with Middlebrook probe between OUT and INM
vsrc src 0 dc {vcm} ac 0
rsrc src in 10k
cadc out 0 4p
vprobe inm out dc 0 ac 0
iprobe 0 out dc 0 ac 0
xloop in out inm en vpre vdd 0 buffer_split

* open follower for common-mode gain, closed at DC only
vcm_src csrc 0 dc {vcm} ac 0
rcm_src csrc cin 10k
ccm_out cout 0 4p
lcm_dc cout cinm 1g
ccm_ac cinm cinj 1
vcm_inj cinj 0 dc 0 ac 0
xopen cin cout cinm en cvpre vdd 0 buffer_split

.control
set num_threads=1

* run voltage injection
alter @vprobe[acmag]=1
ac dec 20 1 1g

* run current injection
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 1 1g

* run common mode on the open follower
alter @iprobe[acmag]=0
alter @vcm_src[acmag]=1
alter @vcm_inj[acmag]=1
ac dec 20 1 1g

* run supply on the closed follower
alter @vcm_src[acmag]=0
alter @vcm_inj[acmag]=0
alter @vdd[acmag]=1
ac dec 20 1 1g

* combine the two injections (Middlebrook)
let return_voltage = -ac1.v(out)/ac1.v(inm)
let load_current = -ac2.i(vprobe)
let return_current = (1 - load_current)/load_current
let loop_gain = (return_voltage*return_current - 1)/(return_voltage + return_current + 2)
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)

* write loop gain record
write ac_loop.raw loop_db loop_deg

* measure gain, crossover and margin
meas ac loop_1hz_db find loop_db at=1
meas ac fu_hz when loop_db=0 fall=1
meas ac phase_at_fu find loop_deg when loop_db=0 fall=1
let fu_mhz = fu_hz/1e6
let pm_deg = 180 + phase_at_fu

* report the gain only for negative feedback at DC
let dc_loop = real(loop_gain[0])
if dc_loop > 0
  let gain_db = loop_1hz_db
  print gain_db pm_deg fu_mhz
else
  echo "loop gain is negative at DC: positive feedback, no gain or margin figure"
end

* measure CMRR at DC
let cm_gain = ac3.v(cout)
let cm_db = db(cm_gain)
meas ac cm_gain_db find cm_db at=1
let cmrr_db = gain_db - cm_gain_db
print cmrr_db

* measure PSRR+ at 100 kHz
let psrr_db = -db(ac4.v(out))
meas ac psrr_100k_db find psrr_db at=1e5
print psrr_100k_db
.endc
.end
