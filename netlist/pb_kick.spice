* punch-buffer start-up kick

.subckt pb_kick EN KICK BIAS BIAS7 STG1 VDD VSS

* invert enable
XM1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load on EN
XM2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.25, L=0.15 leaks 50 nA/um at ff_hot

* charge the timing node, reset it as soon as EN falls
XM3 RTOP ENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ a few kOhm, small beside XR1
XR1 RTOP TIME VSS sky130_fd_pr__res_high_po W=0.35 L=400 $ 400 kOhm, with XC1 sets KICK near 210 ns at tt
XC1 TIME VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF
XM4 TIME ENB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties 1 pF in a few ns, sets the re-arm time

* detect the end of the timing ramp
XM5 TIMEB TIME VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, limits crossbar current on the slow ramp
XM6 TIMEB TIME VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long, threshold near half VDD
XM7 DONE TIMEB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM8 DONE TIMEB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ low leakage length

* form KICK from EN and not DONE
XM9 KNOR ENB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, doubled
XM10 KICK DONE KNOR VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, doubled
XM11 KICK ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ ends KICK as soon as EN falls
XM12 KICK DONE VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small
XM13 KICKB KICK VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ drives the switch pfets
XM14 KICKB KICK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced

* join STG1 and BIAS7 to BIAS during KICK
XM15 STG1 KICK BIAS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, 3 kOhm at the ss_cold bias of 0.67 V
XM16 STG1 KICKB BIAS VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ conducts while the nodes are still near VDD
XM17 BIAS7 KICK BIAS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM15, Cf settles in about 10 ns
XM18 BIAS7 KICKB BIAS VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM16

* compare BIAS with a replica of the bias loop during KICK
XM19 SENSE BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=96 L=0.5 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ copy of M3 at its length, 0.3 of one side, width set by simulation
XM20 SENSE BIAS SFOOT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ copy of M5 at about a tenth of its current
XM21 SFOOT KICK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica draws current only during KICK
XM22 SENSE KICK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds SENSE high outside KICK
XM23 PULL SENSE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load on SENSE
XM24 PULL SENSE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum

* pull BIAS down while it sits above the replica level
XM25 BIAS PULL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 100 uA, limits the overshoot below the loop level

* estimate wire loads
CW1 KICK VSS 5f $ wire-load estimate
CW2 KICKB VSS 3f $ wire-load estimate
CW3 BIAS VSS 5f $ wire-load estimate
CW4 BIAS7 VSS 3f $ wire-load estimate
CW5 STG1 VSS 3f $ wire-load estimate
CW6 TIME VSS 2f $ wire-load estimate
CW7 ENB VSS 2f $ wire-load estimate
CW8 SENSE VSS 2f $ wire-load estimate

.ends pb_kick
