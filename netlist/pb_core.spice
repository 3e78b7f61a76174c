* pb_core amplifier

.subckt pb_core INP INM OUT BIAS BIASR STG1 TAIL SINK VDD VSS

* input pair, 48 um2 a side for offset, W/L below 1 for headroom and a low gm1 at ff_hot
XM1a BIAS INM CS VSS sky130_fd_pr__nfet_01v8_lvt W=2.4 L=6.67 ad=0.696 as=0.696 pd=5.38 ps=5.38
XM1b BIAS INM CS VSS sky130_fd_pr__nfet_01v8_lvt W=2.4 L=6.67 ad=0.696 as=0.696 pd=5.38 ps=5.38
XM1c BIAS INM CS VSS sky130_fd_pr__nfet_01v8_lvt W=2.4 L=6.67 ad=0.696 as=0.696 pd=5.38 ps=5.38
XM2a STG1 INP CS VSS sky130_fd_pr__nfet_01v8_lvt W=2.4 L=6.67 ad=0.696 as=0.696 pd=5.38 ps=5.38
XM2b STG1 INP CS VSS sky130_fd_pr__nfet_01v8_lvt W=2.4 L=6.67 ad=0.696 as=0.696 pd=5.38 ps=5.38
XM2c STG1 INP CS VSS sky130_fd_pr__nfet_01v8_lvt W=2.4 L=6.67 ad=0.696 as=0.696 pd=5.38 ps=5.38

* load mirror, L 0.5 for gain, 160 um a side keeps Vsg low at ss_cold
XM3a BIAS BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM3b BIAS BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM3c BIAS BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM3d BIAS BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM3e BIAS BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM4a STG1 BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM4b STG1 BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM4c STG1 BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM4d STG1 BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM4e STG1 BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* tail, about 15 uA at tt from the self-biased loop, two units so that the replica can take one
XM5a CS BIAS TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=0.7 L=2 ad=0.203 as=0.203 pd=1.98 ps=1.98
XM5b CS BIAS TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=0.7 L=2 ad=0.203 as=0.203 pd=1.98 ps=1.98

* output device, mirror length, W6/W4 = 9.9
XM6a OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=176 L=0.5 ad=51.04 as=51.04 pd=352.58 ps=352.58
XM6b OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=176 L=0.5 ad=51.04 as=51.04 pd=352.58 ps=352.58
XM6c OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=176 L=0.5 ad=51.04 as=51.04 pd=352.58 ps=352.58
XM6d OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=176 L=0.5 ad=51.04 as=51.04 pd=352.58 ps=352.58
XM6e OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=176 L=0.5 ad=51.04 as=51.04 pd=352.58 ps=352.58
XM6f OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=176 L=0.5 ad=51.04 as=51.04 pd=352.58 ps=352.58
XM6g OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=176 L=0.5 ad=51.04 as=51.04 pd=352.58 ps=352.58
XM6h OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=176 L=0.5 ad=51.04 as=51.04 pd=352.58 ps=352.58
XM6i OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=176 L=0.5 ad=51.04 as=51.04 pd=352.58 ps=352.58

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

* bias replica, the first stage at balance with both inputs at INP, widths half the main devices
* BIASR carries the common mode of BIAS but no differential signal, so M7 needs no gate filter
XM1Ra BIASR INP CSR VSS sky130_fd_pr__nfet_01v8_lvt W=2.4 L=6.67 ad=0.696 as=0.696 pd=5.38 ps=5.38
XM1Rb BIASR INP CSR VSS sky130_fd_pr__nfet_01v8_lvt W=2.4 L=6.67 ad=0.696 as=0.696 pd=5.38 ps=5.38
XM1Rc BIASR INP CSR VSS sky130_fd_pr__nfet_01v8_lvt W=2.4 L=6.67 ad=0.696 as=0.696 pd=5.38 ps=5.38
XM3Ra BIASR BIASR VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM3Rb BIASR BIASR VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM3Rc BIASR BIASR VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM3Rd BIASR BIASR VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM3Re BIASR BIASR VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
* tail copy on the main footer, so both tails see the same TAIL drop
XM5R CSR BIASR TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=0.7 L=2 ad=0.203 as=0.203 pd=1.98 ps=1.98

* sink bias, M9 is one unit of M7 and M8 is M6 scaled by 0.09, so M7 sinks what M6 sources at STG1 = BIAS
* M8 is a tenth of M6 less 10% for the lower drain voltage of M6, which sets STG1 = BIAS at ss_cold, IN = 1.2 V
* M9 returns to VSS rather than SINK, so G7 drains to VSS in sleep and M7 starts off when the SINK footer closes
XM8a G7 BIASR VDD VDD sky130_fd_pr__pfet_01v8 W=28.5 L=0.5 ad=8.265 as=8.265 pd=57.58 ps=57.58
XM8b G7 BIASR VDD VDD sky130_fd_pr__pfet_01v8 W=28.5 L=0.5 ad=8.265 as=8.265 pd=57.58 ps=57.58
XM8c G7 BIASR VDD VDD sky130_fd_pr__pfet_01v8 W=28.5 L=0.5 ad=8.265 as=8.265 pd=57.58 ps=57.58
XM8d G7 BIASR VDD VDD sky130_fd_pr__pfet_01v8 W=28.5 L=0.5 ad=8.265 as=8.265 pd=57.58 ps=57.58
XM8e G7 BIASR VDD VDD sky130_fd_pr__pfet_01v8 W=28.5 L=0.5 ad=8.265 as=8.265 pd=57.58 ps=57.58
XM9 G7 G7 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.517 L=2 ad=0.14993 as=0.14993 pd=1.614 ps=1.614

* Miller zero resistor, about 7 kOhm, 1.6/gm6 at ss_cold
XRz STG1 ZERO VSS sky130_fd_pr__res_high_po W=0.35 L=6

* Miller capacitor, about 2.8 pF
XCca ZERO OUT sky130_fd_pr__cap_mim_m3_1 W=25 L=28
XCcb ZERO OUT sky130_fd_pr__cap_mim_m3_1 W=25 L=28

* BIAS wire-load estimate
Cwirebias BIAS VSS 40f
* STG1 wire-load estimate
Cwirestg1 STG1 VSS 50f
* OUT wire-load estimate
Cwireout OUT VSS 40f
* CS wire-load estimate
Cwirecs CS VSS 15f
* BIASR wire-load estimate
Cwirebiasr BIASR VSS 20f
* G7 wire-load estimate
Cwireg7 G7 VSS 10f
* CSR wire-load estimate
Cwirecsr CSR VSS 5f

.ends pb_core
