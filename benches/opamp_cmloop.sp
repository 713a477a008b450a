* opamp_cmloop: common-mode loop gain of the op-amp in its integrator, broken at the CMFB pair's gate
.param rin=50k rdac=50k rpu=100k rnext=50k cint=0.5p ibias=5u

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vnext next 0 {vdd*0.6}
iib vdd ibias {ibias}

* integrator: input networks and integrating capacitors
rinp xp mid {rin}
rdacp xp mid {rdac}
rpup xp vdd {rpu}
rinn xn mid {rin}
rdacn xn mid {rdac}
rpun xn vdd {rpu}
cip outp xn {cint}
cin outn xp {cint}
rnp outp next {rnext}
rnn outn next {rnext}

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
