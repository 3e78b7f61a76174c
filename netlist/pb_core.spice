* pb_core amplifier

.subckt pb_core INP INM OUT BIAS BIAS7 STG1 TAIL SINK VDD VSS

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

* tail, about 15 uA at tt from the self-biased loop
XM5 CS BIAS TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=1.4 L=2 ad=0.406 as=0.406 pd=3.38 ps=3.38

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

* output sink, long lvt, sized for STG1 = BIAS at ss_cold and IN = 1.2 V
XM7 OUT BIAS7 SINK VSS sky130_fd_pr__nfet_01v8_lvt W=5.17 L=2 ad=1.4993 as=1.4993 pd=10.92 ps=10.92

* sink gate filter, about 1.4 MOhm and 1.1 pF, corner near 85 kHz at ss_cold
* Rf is large so that its current into BIAS, while BIAS7 settles after a step, adds little offset
XRf BIAS BIAS7 VSS sky130_fd_pr__res_high_po W=0.35 L=1400
XCf BIAS7 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=18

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
* BIAS7 wire-load estimate
Cwirebias7 BIAS7 VSS 10f

.ends pb_core
