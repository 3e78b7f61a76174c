* punch-buffer power-down

.subckt pb_sleep EN KICK VPRE OUT BIAS BIASR STG1 TAIL SINK VDD VSS DONE IN

* buffer enable
XM1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load on EN
XM2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.25, L=0.15 leaks 50 nA/um at ff_hot
XM3 ENA ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the pull-ups and both footers
XM4 ENA ENB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced, low leakage length

* invert the end of the KICK ramp
XM18 DONEB DONE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM19 DONEB DONE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ low leakage length

* form ACT as EN and DONE and not KICK
* DONE stays low until the KICK ramp ends, so ACT cannot pulse in the race between EN and KICK at the edge.
* KICK is kept in the gate so that the hold opens only after the joins of pb_kick have opened.
XM5 ANOR ENB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series stack, drives the hold gate
XM6 ANOR2 DONEB ANOR VDD sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series stack, drives the hold gate
XM20 ACT KICK ANOR2 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series stack, drives the hold gate
XM7 ACT ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ closes the hold gate as EN falls
XM8 ACT KICK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the other legs
XM21 ACT DONEB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the other legs
XM9 HOLD ACT VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ drives the hold nfet
XM10 HOLD ACT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced

* pull BIAS, BIASR and STG1 to VDD in sleep
XM11 BIAS ENA VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, low leakage into BIAS when awake
XM12 STG1 ENA VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, low leakage into the high-impedance STG1
XM17 BIASR ENA VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, low leakage into BIASR when awake

* open the core sources in sleep
XM13 TAIL ENA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fixed with the core, small drop at the fast-corner tail current
XM14 SINK ENA VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ fixed with the core, closes with EN, G7 starts low so M7 draws no surge from OUT

* hold OUT at VPRE in sleep and during KICK
XM15 OUT HOLD VPRE VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low threshold, still only about 15 kOhm at 0.9 V at ss_cold
XM16 OUT ACT VPRE VDD sky130_fd_pr__pfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ takes M6 current during KICK as OUT rises

* return M2's channel charge to IN as the footers close
* Sized with the release group below against the sensor error at 0.9 to 1.2 V, not against M2 alone,
* because its charge rises with IN while the weighted charge that M2 leaves on the sensor falls.
XM22a BALANCE IN BALANCE VSS sky130_fd_pr__nfet_01v8_lvt W=0.6 L=5.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ M2's unit at 1.06 of its length, so Vt tracks M2
XM22b BALANCE IN BALANCE VSS sky130_fd_pr__nfet_01v8_lvt W=0.6 L=5.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM22c BALANCE IN BALANCE VSS sky130_fd_pr__nfet_01v8_lvt W=0.6 L=5.3 ad=0.174 as=0.174 pd=1.78 ps=1.78

* drive BALANCE from TAIL, so that its channel goes as M2's forms
* BALANCE rises only once TAIL has fallen, so the charge is not returned before M2 draws it.
XM23 BALANCE TAIL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide, conducts in weak inversion as TAIL leaves VSS at sleep entry; L=0.15 has the higher threshold
XM24 BALANCE TAIL BALUP VDD sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ BALANCE up in about 1.5 ns at tt, as fast as TAIL pulls M2's source down
XM25 BALUP ENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ no path while asleep

* draw charge from IN as the hold opens, in step with what M2 returns while OUT rises to IN
* RELEASE sits a threshold below VPRE once awake, so the channel charge goes as IN - VPRE.
* RELEASE floats high through KICK, and BALANCE lifts it again at sleep entry, so that its charge
* goes back while XM22 draws.
XM26 RELEASE BALANCE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow, spreads the return over BALANCE's fall
XM27 VDD VPRE RELEASE VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate only on VPRE, near threshold at the sink current
* The long device sits on RELEASE's side, so that ACT's edge does not share its channel charge.
XM28 RELEASE VDD RELSINK VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1.5 to 4 uA once the hold opens; nfet_01v8 at this size has no valid model at ss
XM30 RELSINK ACT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load on ACT
XM29a RELEASE IN RELEASE VSS sky130_fd_pr__nfet_01v8_lvt W=0.6 L=6.5 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ two of M2's units at 1.3 of its length, about 40 fC/V of IN - VPRE against the 35 fC/V that M2 and the IN to OUT wiring return at tt
XM29b RELEASE IN RELEASE VSS sky130_fd_pr__nfet_01v8_lvt W=0.6 L=6.5 ad=0.174 as=0.174 pd=1.78 ps=1.78

.ends pb_sleep
