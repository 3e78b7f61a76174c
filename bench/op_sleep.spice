punch-buffer sleep state, device currents
.include netlist/punch_buffer.spice

* supplies, enable low throughout
vdd vdd 0 {vdd}
ven enp 0 0
ren enp en 200

* VPRE driven through 1 kOhm with 10 pF, as a system drives it
vpre_src pre 0 0.9
rpre pre vpre 1k
cpre vpre 0 10p

* sensor behind 10 kOhm, ADC load
vsrc src 0 1.05
rsrc src in 10k
cadc out 0 4p

xdut in out en vpre vdd 0 punch_buffer

.control
set num_threads=1

* settle in a transient, then list every device
tran 10n 20u 0 100n
meas tran ipd_avg avg i(vdd) from=15u to=20u
let ipd_na = -ipd_avg*1e9
print ipd_na
show m : id vgs vds
.endc
.end
