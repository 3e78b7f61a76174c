* pb_core amplifier

.subckt pb_core INP INM OUT BIAS BIASR STG1 TAIL SINK VDD VSS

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

* output sink, long lvt, ten units of M9 so that the sink mirror holds at every process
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
* BIASR carries the common mode of BIAS but no differential signal, so M7 needs no gate filter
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

* sink bias, M9 is one unit of M7 and M8 is a tenth of M6, so M7 sinks what M6 sources at STG1 = BIAS
* KICK releases STG1 at BIAS, so an exact tenth keeps OUT still at the release; 12.5% less left STG1 6 mV off
* M9 returns to VSS rather than SINK, so G7 drains to VSS in sleep and M7 starts off when the SINK footer closes
XM8a G7 BIASR VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM8b G7 BIASR VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM8c G7 BIASR VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM8d G7 BIASR VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM9 G7 G7 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.517 L=2 ad=0.14993 as=0.14993 pd=1.614 ps=1.614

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
XDM9 G7 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.517 L=2 ad=0.14993 as=0.14993 pd=1.614 ps=1.614

* Miller zero resistor, the width-specific model that extraction of the drawn segment gives, 7.25 kOhm at tt
XRz STG1 ZERO VSS sky130_fd_pr__res_high_po_0p35 L=6

* Miller capacitor, about 2.8 pF
XCca ZERO OUT sky130_fd_pr__cap_mim_m3_1 W=25 L=28
XCcb ZERO OUT sky130_fd_pr__cap_mim_m3_1 W=25 L=28

.ends pb_core
