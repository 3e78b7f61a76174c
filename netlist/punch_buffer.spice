* punch-buffer top level

.subckt punch_buffer IN OUT EN VPRE VDD VSS

* follower core, OUT fed back to INM
xcore IN OUT OUT BIAS BIASR STG1 TAIL SINK VDD VSS G7 KICK pb_core

* power-down and output hold
xsleep EN KICK VPRE OUT BIAS BIASR STG1 TAIL SINK VDD VSS DONE IN pb_sleep

* start-up kick
xkick EN KICK BIAS BIASR STG1 VDD VSS DONE G7 pb_kick

.ends punch_buffer
