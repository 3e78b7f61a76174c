* pb_core amplifier

.subckt pb_core INP INM OUT BIAS BIAS7 STG1 TAIL SINK VDD VSS

* input pair, 32 um2 a side for offset
XM1a BIAS INM CS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1b BIAS INM CS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2a STG1 INP CS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2b STG1 INP CS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* load mirror, 19 um2 a side, weak inversion for headroom
XM3a BIAS BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM3b BIAS BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM4a STG1 BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM4b STG1 BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58

* tail, sets self-biased tail current
XM5 CS BIAS TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output device, W6/W4 = 11
XM6a OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=176 L=0.3 ad=51.04 as=51.04 pd=352.58 ps=352.58
XM6b OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=176 L=0.3 ad=51.04 as=51.04 pd=352.58 ps=352.58
XM6c OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=176 L=0.3 ad=51.04 as=51.04 pd=352.58 ps=352.58
XM6d OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 W=176 L=0.3 ad=51.04 as=51.04 pd=352.58 ps=352.58

* output sink, 5.5 x M5, tracks the tail
XM7 OUT BIAS7 SINK VSS sky130_fd_pr__nfet_01v8_lvt W=2.31 L=2 ad=0.6699 as=0.6699 pd=5.2 ps=5.2

* sink gate filter, about 250 kOhm
XRf BIAS BIAS7 VSS sky130_fd_pr__res_high_po W=0.35 L=250
XCfa BIAS7 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCfb BIAS7 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* Miller zero resistor, about 9 kOhm, above 1.5/gm6
XRz STG1 ZERO VSS sky130_fd_pr__res_high_po W=0.35 L=8

* Miller capacitor, about 2 pF total
XCca ZERO OUT sky130_fd_pr__cap_mim_m3_1 W=25 L=20
XCcb ZERO OUT sky130_fd_pr__cap_mim_m3_1 W=25 L=20

* wire-load estimates, scaled with the devices on each net
Cwirebias BIAS VSS 30f
Cwirestg1 STG1 VSS 30f
Cwireout OUT VSS 30f
Cwirecs CS VSS 15f
Cwirebias7 BIAS7 VSS 10f

.ends pb_core
