* opamp_cmstep: output common-mode step of the op-amp in its integrator, for the CMFB loop's settling
.param rin=50k rdac=50k rpu=100k rnext=50k cint=0.5p ibias=5u step=50m

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vref ref 0 pwl(0 {vdd/2} 200n {vdd/2} 201n {vdd/2 + step})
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
