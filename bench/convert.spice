punch-buffer three conversions from sleep
.include netlist/punch_buffer.spice

* conversion timing: 2 us awake, then the shortest sleep
* the tran stop time in the control block must stay past the third sample
.param tawake=2.2u tsleep=20n
.param ten1=1u
.param ten2={ten1+tawake+tsleep}
.param ten3={ten2+tawake+tsleep}

* supply
vdd vdd 0 {vdd}

* VPRE driven through 1 kOhm with 10 pF, as a system drives it
vpre_src pre 0 0.9
rpre pre vpre 1k
cpre vpre 0 10p

* sensor steps while the buffer sleeps, 10 ns edges
vsrc src 0 pwl(0 1.2 {ten2-0.5*tsleep} 1.2 {ten2-0.5*tsleep+10n} 0.9
+ {ten3-0.5*tsleep} 0.9 {ten3-0.5*tsleep+10n} 1.05)
rsrc src in 10k
cadc out 0 4p

* enable pulses, 2 ns edges through 200 Ohm
ven enp 0 pwl(0 0 {ten1} 0 {ten1+2n} {vdd} {ten1+tawake} {vdd} {ten1+tawake+2n} 0
+ {ten2} 0 {ten2+2n} {vdd} {ten2+tawake} {vdd} {ten2+tawake+2n} 0
+ {ten3} 0 {ten3+2n} {vdd} {ten3+tawake} {vdd} {ten3+tawake+2n} 0)
ren enp en 200

xdut in out en vpre vdd 0 punch_buffer

.option reltol=1e-4
.control
set num_threads=1
save v(out) v(src) v(en)
tran 1n 12u 0 2n

* sample 2 us after each enable edge
meas tran ten1 when v(en)=0.8 rise=1
meas tran ten2 when v(en)=0.8 rise=2
meas tran ten3 when v(en)=0.8 rise=3
let sample1 = ten1 + 2e-6
let sample2 = ten2 + 2e-6
let sample3 = ten3 + 2e-6
meas tran out1 find v(out) at=$&sample1
meas tran out2 find v(out) at=$&sample2
meas tran out3 find v(out) at=$&sample3
meas tran in1 find v(src) at=$&sample1
meas tran in2 find v(src) at=$&sample2
meas tran in3 find v(src) at=$&sample3

* compare each sample with its input
let error1_mv = abs(out1 - in1)*1000
let error2_mv = abs(out2 - in2)*1000
let error3_mv = abs(out3 - in3)*1000
print error1_mv error2_mv error3_mv

* report the worst of the three
let error_mv = error1_mv
if error2_mv > error_mv
  let error_mv = error2_mv
end
if error3_mv > error_mv
  let error_mv = error3_mv
end
print error_mv

* measure the lowest OUT from the first enable edge on
meas tran out_min min v(out) from=$&ten1 to=12u
let out_min_v = out_min
print out_min_v
.endc
.end
