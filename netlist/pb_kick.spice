* punch-buffer start-up kick

.subckt pb_kick EN KICK BIAS BIASR STG1 VDD VSS DONE G7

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
XC1 TIME VSS sky130_fd_pr__cap_mim_m3_1 W=36.5 L=36.5 $ 2.6 pF, KICK about 0.8 us at ss_cold and 0.5 us at ss_cold_low, so the loop lands BIAS before release
XM4 TIME ENB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties 2.6 pF in a few ns, sets the re-arm time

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

* join BIASR to STG1 during KICK
* The replica's inputs sit at VPRE while the pair runs at IN, so it draws less than its share and the
* balance flows through these switches. Wide switches hold BIASR close to M6's gate, so that M8 copies
* M6 and M7 sinks what M6 sources, instead of the difference flowing into VPRE through the hold.
XM17 BIASR KICK STG1 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 150 Ohm with the pfet at ff_hot
XM18 BIASR KICKB STG1 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ conducts while the nodes are still near VDD

* compare BIAS with a copy of the bias loop during KICK
XM19 SENSE BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=96 L=0.5 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ copy of M3 at 0.3 of its width
XM20 SENSE BIAS SFOOT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ saturated copy of M5 at 0.03 of its W/L
XM21 SFOOT KICK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the copy draws current only during KICK
XM22 SENSE KICK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds SENSE high outside KICK

* mirror what the copy's tail draws beyond its load into the pull-down
* The drive falls to zero as the copy balances, so BIAS slows into the stop instead of passing it.
* The stop lies where XM19 carries three quarters of XM20's current, about 40 to 75 mV above the
* loop level at the sign-off corners. The loop makes the last approach itself.
XM23 SENSE SENSE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the difference, about 2.4 uA at the start of KICK
XM24 PULL SENSE VDD VDD sky130_fd_pr__pfet_01v8 W=11 L=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ 5.5 times the difference, 4 times left BIAS 16 mV above its level at the end of KICK at ss_cold_low
XM26 PULL PULL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror input of the pull-down
XM27 PULL KICKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ empties PULL outside KICK
XM28 PULL BIAS DFOOT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ copy of XM20, drains PULL as the difference fades, so the pull-down ends cleanly
XM29 DFOOT KICK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own foot, a foot shared with XM20 would join SENSE to PULL in sleep

* pull BIAS and STG1 down while BIAS sits above the stop
* Each node gets a share in proportion to its capacitance, so that STG1 does not trail BIAS through its switch.
XM25 BIAS PULL VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ a quarter of the pull-down, about 3.5 pF on BIAS
XM30 STG1 PULL VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ three quarters, about 13 pF on STG1 with Cc

* lift G7 while the pull-down runs, before M6 conducts
* Otherwise G7 climbs from near VSS on M8's small current only as BIAS nears its level, and M6 leads M7.
* The stack feeds on the copy's difference, so it acts while M6 is still off and lets go as the pull-down
* stops. The follower only sources, so M8 takes G7 the rest of the way to its level. The stop alone
* still left OUT 14 to 20 mV above VPRE at the slow cold corners.
XM31 PRE2 SENSE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to XM23, feeds the stack
XM32 PRE2 PRE2 PRE1 VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ M9's length, G7 lands about 50 mV under its level at ss_cold
XM33 PRE1 PRE1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ M9's length, G7 lands about 50 mV under its level at ss_cold
XM34 FEED PRE2 G7 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ M9's length, wide enough to hold G7 against the pull of BIASR through M8
XM35 FEED KICKB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the follower runs only during KICK

.ends pb_kick
