* pb_core amplifier

.subckt pb_core INP INM OUT BIAS BIASR STG1 TAIL SINK VDD VSS G7 KICK

* input pair, four units a side for a common centroid, 12 um2 a side
* The sensor supplies M2's channel charge at each wake, about 30 fC at this area against 110 fC at 48 um2.
* Offset pays for the small pair: its sigma is 3.4 mV at tt against 2.7 mV at 48 um2.
XM1a BIAS INM CS VSS sky130_fd_pr__nfet_01v8_lvt W=0.6 L=5 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ W/L 0.12 raises Vgs, 7.2 Ut at sf, 1.62 V, -40 C, 1.2 V
XM1b BIAS INM CS VSS sky130_fd_pr__nfet_01v8_lvt W=0.6 L=5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM1c BIAS INM CS VSS sky130_fd_pr__nfet_01v8_lvt W=0.6 L=5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM1d BIAS INM CS VSS sky130_fd_pr__nfet_01v8_lvt W=0.6 L=5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM2a STG1 INP CS VSS sky130_fd_pr__nfet_01v8_lvt W=0.6 L=5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM2b STG1 INP CS VSS sky130_fd_pr__nfet_01v8_lvt W=0.6 L=5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM2c STG1 INP CS VSS sky130_fd_pr__nfet_01v8_lvt W=0.6 L=5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM2d STG1 INP CS VSS sky130_fd_pr__nfet_01v8_lvt W=0.6 L=5 ad=0.174 as=0.174 pd=1.78 ps=1.78

* load mirror, L 0.5 for gain, 320 um a side lowers Vsg by about 30 mV at -40 C
XM3a BIAS BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM3b BIAS BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM3c BIAS BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM3d BIAS BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM3e BIAS BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM4a STG1 BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM4b STG1 BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM4c STG1 BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM4d STG1 BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM4e STG1 BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58

* tail, about 13 uA at tt from the self-biased loop, two units so that the replica can take one
XM5a CS BIAS TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=0.7 L=2 ad=0.203 as=0.203 pd=1.98 ps=1.98
XM5b CS BIAS TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=0.7 L=2 ad=0.203 as=0.203 pd=1.98 ps=1.98

* output device, 40 mirror units, W6/W4 = 8
XM6a OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6b OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6c OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6d OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6e OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6f OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6g OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6h OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6i OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6j OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6k OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6l OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6m OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6n OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6o OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6p OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6q OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6r OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6s OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6t OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6u OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6v OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6w OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6x OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6y OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6z OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6aa OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6ab OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6ac OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6ad OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6ae OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6af OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6ag OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6ah OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6ai OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6aj OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6ak OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6al OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6am OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6an OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58

* output sink, long lvt, ten units of M9's size so that the sink mirror holds at every process
XM7a OUT G7 SINK VSS sky130_fd_pr__nfet_01v8_lvt W=0.517 L=2 ad=0.14993 as=0.14993 pd=1.614 ps=1.614
XM7b OUT G7 SINK VSS sky130_fd_pr__nfet_01v8_lvt W=0.517 L=2 ad=0.14993 as=0.14993 pd=1.614 ps=1.614
XM7c OUT G7 SINK VSS sky130_fd_pr__nfet_01v8_lvt W=0.517 L=2 ad=0.14993 as=0.14993 pd=1.614 ps=1.614
XM7d OUT G7 SINK VSS sky130_fd_pr__nfet_01v8_lvt W=0.517 L=2 ad=0.14993 as=0.14993 pd=1.614 ps=1.614
XM7e OUT G7 SINK VSS sky130_fd_pr__nfet_01v8_lvt W=0.517 L=2 ad=0.14993 as=0.14993 pd=1.614 ps=1.614
XM7f OUT G7 SINK VSS sky130_fd_pr__nfet_01v8_lvt W=0.517 L=2 ad=0.14993 as=0.14993 pd=1.614 ps=1.614
XM7g OUT G7 SINK VSS sky130_fd_pr__nfet_01v8_lvt W=0.517 L=2 ad=0.14993 as=0.14993 pd=1.614 ps=1.614
XM7h OUT G7 SINK VSS sky130_fd_pr__nfet_01v8_lvt W=0.517 L=2 ad=0.14993 as=0.14993 pd=1.614 ps=1.614
XM7i OUT G7 SINK VSS sky130_fd_pr__nfet_01v8_lvt W=0.517 L=2 ad=0.14993 as=0.14993 pd=1.614 ps=1.614
XM7j OUT G7 SINK VSS sky130_fd_pr__nfet_01v8_lvt W=0.517 L=2 ad=0.14993 as=0.14993 pd=1.614 ps=1.614

* bias replica, the first stage at balance with both inputs at INM, half the main units
* INM carries the common mode from OUT's low impedance, so the replica draws no channel charge from IN
* BIASR carries the common mode of BIAS but no differential signal
XMR1a BIASR INM CSR VSS sky130_fd_pr__nfet_01v8_lvt W=0.6 L=5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMR1b BIASR INM CSR VSS sky130_fd_pr__nfet_01v8_lvt W=0.6 L=5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMR1c BIASR INM CSR VSS sky130_fd_pr__nfet_01v8_lvt W=0.6 L=5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMR1d BIASR INM CSR VSS sky130_fd_pr__nfet_01v8_lvt W=0.6 L=5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMR3a BIASR BIASR VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMR3b BIASR BIASR VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMR3c BIASR BIASR VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMR3d BIASR BIASR VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMR3e BIASR BIASR VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
* tail copy on the main footer, so both tails see the same TAIL drop
XMR5 CSR BIASR TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=0.7 L=2 ad=0.203 as=0.203 pd=1.98 ps=1.98

* sink bias, M9 is two units of M7 and M8 is a fifth of M6, so M7 sinks what M6 sources at STG1 = BIAS
* KICK releases STG1 at BIAS, so an exact ratio keeps OUT still at the release; 12.5% short left STG1 6 mV off
* M9 returns to VSS rather than SINK, so G9 drains to VSS in sleep and M7 starts off when the SINK footer closes
* A mirror ratio of five rather than ten halves the noise power that M8 and M9 put into M7, for 5 uA more at tt.
XM8a G9 BIASR VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM8b G9 BIASR VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM8c G9 BIASR VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM8d G9 BIASR VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM8e G9 BIASR VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM8f G9 BIASR VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM8g G9 BIASR VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM8h G9 BIASR VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM9a G9 G9 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.517 L=2 ad=0.14993 as=0.14993 pd=1.614 ps=1.614
XM9b G9 G9 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.517 L=2 ad=0.14993 as=0.14993 pd=1.614 ps=1.614

* row-end dummies, gate and outer diffusion on VSS, inner diffusion on the row-end net
* They are off with a defined bias, so .noise gives them a finite flicker noise.
XDM1a BIAS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.6 L=5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XDM1b BIAS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.6 L=5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XDM2a STG1 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.6 L=5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XDM2b STG1 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.6 L=5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XDMR1a BIASR VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.6 L=5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XDMR1b BIASR VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.6 L=5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XDM5a CS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.7 L=2 ad=0.203 as=0.203 pd=1.98 ps=1.98
XDM5b CS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.7 L=2 ad=0.203 as=0.203 pd=1.98 ps=1.98
XDMR5a CSR VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.7 L=2 ad=0.203 as=0.203 pd=1.98 ps=1.98
XDMR5b TAIL VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.7 L=2 ad=0.203 as=0.203 pd=1.98 ps=1.98
XDM7a OUT VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.517 L=2 ad=0.14993 as=0.14993 pd=1.614 ps=1.614
XDM7b OUT VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.517 L=2 ad=0.14993 as=0.14993 pd=1.614 ps=1.614
XDM9 D9X VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.517 L=2 ad=0.14993 as=0.14993 pd=1.614 ps=1.614

* filter G7 from G9, pole at 1.3 to 2.6 MHz over the sign-off corners
* The replica path's noise lies at 1 to 30 MHz and reached M7 unfiltered, half the output noise power.
* The time constant stays between 0.06 and 0.13 us, because G7 must follow the replica by up to 110 mV after KICK as OUT leaves VPRE.
* A larger Cf on less resistance lowers Rf's own kT/C noise on G7 for the same pole, but it slows G7 during KICK:
* 1.07 pF left G7 26 mV short at the release at ss_cold_low, 0.7 pF 19 mV.
XRfa G9 F1 VSS sky130_fd_pr__res_high_po_0p35 L=40 $ three straight 40 um segments, about 122 kOhm at tt
XRfb F1 F2 VSS sky130_fd_pr__res_high_po_0p35 L=40
XRfc F2 G7 VSS sky130_fd_pr__res_high_po_0p35 L=40
XCf G7 VSS sky130_fd_pr__cap_mim_m3_1 W=18.5 L=18.5 $ 0.7 pF, with the gates of M7 about 0.75 pF

* bypass the filter while KICK lasts, so G7 follows G9 as the bias comes up
* Minimum size, because its charge lands on G7 when KICK falls.
XMF G9 KICK G7 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, G7 sits at 0.7 V at ss_cold

* add half of M8 and M9 again while KICK lasts, so the filter charges as fast as the old G7
* Without them, M6 runs ahead of M7 early in KICK and VPRE takes up to 0.9 pC more.
* Their drains are switched, because an nfet on their gates would not pass BIASR, which reaches 1.3 V at ff_hot.
XMK8a D8X BIASR VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMK8b D8X BIASR VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMK8c D8X BIASR VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMK8d D8X BIASR VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMK9 D9X G9 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.517 L=2 ad=0.14993 as=0.14993 pd=1.614 ps=1.614
XMS8 D8X KICK G9 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kOhm, small beside 1/gm9
XMS9 D9X KICK G9 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the other switch

* Miller zero resistor, the width-specific model that extraction of the drawn segment gives, 3 kOhm at tt
* A third of the third cut's length, which lowers the follower's gain shelf above 10 MHz and the noise there.
XRz STG1 ZERO VSS sky130_fd_pr__res_high_po_0p35 L=2

* Miller capacitor, about 3.3 pF
* 16% above the third cut's, for the thermal noise of the first stage. It is recharged through VPRE during
* KICK, Cc times the fall of STG1 from VDD, so 3.6 pF brought VPRE's charge to 4.27 pC at ss_cold.
XCca ZERO OUT sky130_fd_pr__cap_mim_m3_1 W=29 L=28
XCcb ZERO OUT sky130_fd_pr__cap_mim_m3_1 W=29 L=28

.ends pb_core
