* opamp_cmloop: common-mode loop gain of the op-amp in its integrator, broken at the CMFB pair's gate

* resistors and capacitors of one half, and the virtual grounds' share of vdd
.include ../netlist/sky130/passives.spice

.param ibias=5u

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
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

* The gate of the CMFB pair draws no current, so a voltage injected there breaks the loop exactly.
lbreak sense sense_loop 1e9
cinject inject sense_loop 1
vinject inject 0 dc 0 ac 1

xdut xp xn outp outn mid ibias vdd 0 sense sense_loop opamp_broken

.control
set num_threads=1
ac dec 50 10 1g
let loop = -v(sense)/v(sense_loop)
meas ac cm_loop_db find vdb(loop) at=100
meas ac cm_crossover when vdb(loop)=0
let phase = 180/pi*cph(loop)
meas ac cm_phase find phase at=cm_crossover
let cm_crossover_mhz = cm_crossover/1e6
let cm_pm_deg = 180 + cm_phase
print cm_crossover_mhz cm_pm_deg
.endc
.end
