* pb_core amplifier

.subckt pb_core INP INM OUT BIAS BIAS7 STG1 TAIL SINK VDD VSS

* input pair, four units a side for a common centroid, 48 um2 a side for offset
XM1a BIAS INM CS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ W/L 0.12 raises Vgs, 6.8 Ut at sf, 1.62 V, -40 C, 1.2 V
XM1b BIAS INM CS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM1c BIAS INM CS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM1d BIAS INM CS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM2a STG1 INP CS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM2b STG1 INP CS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM2c STG1 INP CS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM2d STG1 INP CS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98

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

* tail, about 15 uA at tt from the self-biased loop
XM5 CS BIAS TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=1.4 L=2 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ pb_kick replica XM20 copies it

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

* output sink, long lvt, sized for STG1 = BIAS at ss_cold and IN = 1.2 V
XM7 OUT BIAS7 SINK VSS sky130_fd_pr__nfet_01v8_lvt W=4.03 L=2 ad=1.1687 as=1.1687 pd=8.64 ps=8.64

* sink gate filter, about 1.4 MOhm and 1.1 pF, corner near 85 kHz at ss_cold
* Rf is large so that its current into BIAS, while BIAS7 settles after a step, adds little offset
XRf BIAS BIAS7 VSS sky130_fd_pr__res_high_po W=0.35 L=1400
XCf BIAS7 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=18

* Miller zero resistor, about 7 kOhm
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
