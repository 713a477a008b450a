* opamp_cmstep: output common-mode step of the op-amp in its integrator, for the CMFB loop's settling

* resistors and capacitors of one half, and the virtual grounds' share of vdd
.include ../netlist/sky130/passives.spice

.param ibias=5u step=50m

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vref ref 0 pwl(0 {vdd/2} 200n {vdd/2} 201n {vdd/2 + step})
vnext next 0 {vx_fraction*vdd}
iib vdd ibias {ibias}

* integrator: input networks with the resonator's common-mode path in place of its T-network,
* integrating capacitors, and the second integrator's and summer's input resistors as its load
rinp xp mid {r1}
rdacp xp mid {rdac}
rpup xp vdd {rpu1}
rtp xp mid {2*rt}
rinn xn mid {r1}
rdacn xn mid {rdac}
rpun xn vdd {rpu1}
rtn xn mid {2*rt}
cip outp xn {c1}
cin outn xp {c1}
r2p outp next {r2}
r2n outn next {r2}
ra1p outp next {ra1}
ra1n outn next {ra1}
cwp outp 0 {wire1}
cwn outn 0 {wire1}

xdut xp xn outp outn ref ibias vdd 0 opamp

.control
set num_threads=1
tran 0.2n 600n
let cm = (v(outp) + v(outn))/2
meas tran cm_start find cm at=199n
meas tran cm_peak max cm from=201n to=600n
meas tran cm_final find cm at=590n
.endc
.end
