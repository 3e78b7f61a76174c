* punch-buffer start-up kick

.subckt pb_kick EN KICK BIAS BIAS7 STG1 VDD VSS

* invert enable
XM1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load on EN
XM2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet for a centred threshold

* charge the timing node, reset it at once when EN falls
XM3 RTOP ENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ a few kOhm, small beside the resistor
XR1 RTOP TIME VSS sky130_fd_pr__res_high_po W=0.35 L=200 $ 200 kOhm, sets the width with XC1
XC1 TIME VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF, RC about 200 ns
XM4 TIME ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets 1 pF in about 1 ns

* detect the end of the timing ramp
XM5 TIMEB TIME VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, limits crossbar current on the slow ramp
XM6 TIMEB TIME VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long, threshold near half VDD
XM7 DONE TIMEB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM8 DONE TIMEB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, balanced

* form KICK as EN and not DONE
XM9 KNOR ENB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, doubled
XM10 KICK DONE KNOR VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, doubled
XM11 KICK ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ ends KICK as soon as EN falls
XM12 KICK DONE VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small
XM13 KICKB KICK VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ drives the switch pfets
XM14 KICKB KICK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced

* join STG1 and BIAS7 to BIAS during KICK
XM15 STG1 KICK BIAS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ conducts near the ss_cold bias of 0.7 V
XM16 STG1 KICKB BIAS VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts from VDD down to the fast-corner bias
XM17 BIAS7 KICK BIAS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the STG1 switch
XM18 BIAS7 KICKB BIAS VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the STG1 switch

* time the BIAS pull-down
XM19 PTOP ENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small beside the resistor
XR2 PTOP PULSE VSS sky130_fd_pr__res_high_po W=0.35 L=40 $ 40 kOhm
XC2 PULSE VSS sky130_fd_pr__cap_mim_m3_1 W=15 L=15 $ 0.5 pF, RC about 20 ns
XM20 PULSE ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ resets 0.5 pF in about 1 ns
XM21 PULSEB PULSE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, limits crossbar current
XM22 PULSEB PULSE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long, threshold near half VDD

* pull BIAS down while KICK is high and PULSE is low
XM23 BIAS KICK PDMID VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch
XM24 PDMID PULSEB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, limits the pull-down current

* wire-load estimates
CW1 KICK VSS 5f $ wire-load estimate
CW2 KICKB VSS 3f $ wire-load estimate
CW3 BIAS VSS 3f $ wire-load estimate
CW4 BIAS7 VSS 3f $ wire-load estimate
CW5 STG1 VSS 3f $ wire-load estimate
CW6 TIME VSS 2f $ wire-load estimate
CW7 ENB VSS 2f $ wire-load estimate

.ends pb_kick
