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

* The loop is opened at the gate of the CMFB pair, between the sense strings' node (sense, the
* loop's driving side) and the gate (sense_loop, its loaded side), by a 0 V source that keeps the
* operating point. Two runs give Middlebrook's voltage and current loop gains there, and their
* combination is the loop gain with both sides loaded as in the closed loop (the gate's
* capacitance stays on the sense node): 1 + T = (1 + Tv)(1 + Ti) / (2 + Tv + Ti).
vbreak sense_loop sense dc 0 ac 1
iinject 0 sense dc 0 ac 0

xdut xp xn outp outn mid ibias vdd 0 sense sense_loop opamp_broken

.control
set num_threads=1
* voltage injection: Tv = -v(sense) / v(sense_loop)
ac dec 50 10 1g
let tv = -v(sense)/v(sense_loop)
* current injection into sense: the current on into the gate side is -i(vbreak), so
* Ti = 1 / (-i(vbreak)) - 1 for a unit injected current
alter vbreak acmag = 0
alter iinject acmag = 1
ac dec 50 10 1g
let ti = -1/i(vbreak) - 1
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
meas ac cm_loop_db find vdb(loop) at=100
meas ac cm_crossover when vdb(loop)=0
let phase = 180/pi*cph(loop)
meas ac cm_phase find phase at=cm_crossover
let cm_crossover_mhz = cm_crossover/1e6
let cm_pm_deg = 180 + cm_phase
print cm_crossover_mhz cm_pm_deg
.endc
.end
