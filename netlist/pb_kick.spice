* punch-buffer start-up kick

.subckt pb_kick EN KICK BIAS BIASR STG1 VDD VSS

* invert enable
XM1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load on EN
XM2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.25, L=0.15 leaks 50 nA/um at ff_hot

* charge the timing node, reset it as soon as EN falls
XM3 RTOP ENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ a few kOhm, small beside XR1
XR1a RTOP T1 VSS sky130_fd_pr__res_high_po_0p35 L=40 $ ten straight 40 um segments, as extraction names them, about 410 kOhm at tt
XR1b T1 T2 VSS sky130_fd_pr__res_high_po_0p35 L=40
XR1c T2 T3 VSS sky130_fd_pr__res_high_po_0p35 L=40
XR1d T3 T4 VSS sky130_fd_pr__res_high_po_0p35 L=40
XR1e T4 T5 VSS sky130_fd_pr__res_high_po_0p35 L=40
XR1f T5 T6 VSS sky130_fd_pr__res_high_po_0p35 L=40
XR1g T6 T7 VSS sky130_fd_pr__res_high_po_0p35 L=40
XR1h T7 T8 VSS sky130_fd_pr__res_high_po_0p35 L=40
XR1i T8 T9 VSS sky130_fd_pr__res_high_po_0p35 L=40
XR1j T9 TIME VSS sky130_fd_pr__res_high_po_0p35 L=40
XC1 TIME VSS sky130_fd_pr__cap_mim_m3_1 W=31 L=31 $ 1.9 pF, KICK near 415 ns at tt and 315 ns at ss with low passives
XM4 TIME ENB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties 1.9 pF in a few ns, sets the re-arm time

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

* join STG1 to BIAS during KICK
XM15 STG1 KICK BIAS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ under 1 kOhm at ss_cold, so M6 gate follows BIAS without a second pole
XM16 STG1 KICKB BIAS VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ conducts while the nodes are still near VDD

* join BIASR to BIAS during KICK
* The replica settles to BIAS's level only through its own small current, so it rides the kick instead.
* Small switches, because their charge at the KICK edge lands on BIASR and G7 amplifies it about five times.
XM17 BIASR KICK BIAS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 pF of BIASR needs only tens of uA
XM18 BIASR KICKB BIAS VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ conducts while the nodes are still near VDD

* compare BIAS with a copy of the bias loop during KICK
XM19 SENSE BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=96 L=0.5 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ copy of M3 at 0.3 of its width
XM20 SENSE BIAS SFOOT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ saturated copy of M5 at 0.03 of its W/L
XM21 SFOOT KICK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the copy draws current only during KICK
XM22 SENSE KICK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds SENSE high outside KICK
XM23 PULL SENSE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load on SENSE
XM24 PULL SENSE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum

* pull BIAS down while it sits above the level of the copy
* The copy balances 15 to 70 mV above the loop's level over corners and inputs, so the pull-down
* stops short of that level and does not act twice. The loop makes the last approach itself.
XM25 BIAS PULL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 100 uA, limits the overshoot below the loop level

.ends pb_kick
