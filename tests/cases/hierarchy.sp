hierarchy naming against ngspice
.global vdd
vsup vdd 0 1.2
vin in gnd pwl(0 0 1n 0 2n 1.2 3n 1.2)
xcore in out core

.subckt core a y
xstage a y stage
rload y 0 10k
.ends

.subckt stage inp outp
xn outp inp mid 0 sg13_lv_nmos
xp outp inp vdd vdd sg13_lv_pmos
rmid mid 0 1k
.ends

* Resistor stand-ins, so that no PDK is needed
.subckt sg13_lv_nmos d g s b
rchannel d s 10k
rgate g b 1meg
.ends
.subckt sg13_lv_pmos d g s b
rchannel d s 10k
rgate g b 1meg
.ends

.options interp
.control
set num_threads=1
set filetype=binary
save all
tran 50p 3n
write hierarchy.raw
.endc
.end
