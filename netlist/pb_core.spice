* pb_core amplifier

.subckt pb_core INP INM OUT BIAS BIASR STG1 TAIL SINK VDD VSS

* input pair, four identical units a side for a common-centroid array, 4.8 um x 10 um a side
XM1a BIAS INM CS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM1b BIAS INM CS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM1c BIAS INM CS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM1d BIAS INM CS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM2a STG1 INP CS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM2b STG1 INP CS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM2c STG1 INP CS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM2d STG1 INP CS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98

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

* output sink, long lvt, gate from the replica below
XM7 OUT G7 SINK VSS sky130_fd_pr__nfet_01v8_lvt W=5.17 L=2 ad=1.4993 as=1.4993 pd=10.92 ps=10.92

* replica of the first stage on half the tail width, sets BIASR
XMR1a BIASR INP CSR VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMR1b BIASR INP CSR VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMR3a BIASR BIASR VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMR3b BIASR BIASR VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMR5 CSR BIASR TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=0.7 L=2 ad=0.203 as=0.203 pd=1.98 ps=1.98

* gate of the output sink, a mirror from BIASR into the diode M9
XM8 G7 BIASR VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM9 G7 G7 SINK VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller zero resistor, one straight segment as drawn, 7.2 kOhm at tt
* The width-specific model is the one that the extractor writes for a 0.35 um segment.
XRz STG1 ZERO VSS sky130_fd_pr__res_high_po_0p35 L=6

* Miller capacitor, about 2.8 pF
XCca ZERO OUT sky130_fd_pr__cap_mim_m3_1 W=25 L=28
XCcb ZERO OUT sky130_fd_pr__cap_mim_m3_1 W=25 L=28

.ends pb_core
