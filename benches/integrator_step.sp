* integrator_step: first integrator with its resistors, C1 and rail-to-rail DAC edges, beside an ideal integrator

* decisions of the behavioural loop, tone, record and C1 of the design
.include integrator_step_pattern.inc

.param rin=50k rdac=50k rpu=100k rnext=50k ibias=5u
.param period={1/fs} tone_hz={tone_bin/points*fs} amplitude={pwr(10, dbfs/20)}
.param gsum={1/rin + 1/rdac + 1/rpu}
.param vx={(vdd/2*(1/rin + 1/rdac) + vdd/rpu)/gsum}
.param ideal_gain=1e6

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vnext next 0 {vx}
iib vdd ibias {ibias}

* input tone, differential about vdd/2. The model starts at rest with the tone already on,
* so the tone is switched on in 10 ps after the operating point, which it would unbalance.
vtone tone 0 sin(0 {vdd/2*amplitude} {tone_hz} 0 0 {phase_deg})
venvelope envelope 0 pwl(0 0 10p 1)
btonep tonep mid v=v(tone)*v(envelope)
etonen tonen mid tonep mid -1

* DAC legs between the rails, cross-connected, mid-rail before the first decision
edacp dacp mid bit 0 {-vdd/2}
edacn dacn mid bit 0 {vdd/2}

* first integrator
rinp xp tonep {rin}
rdacp xp dacp {rdac}
rpup xp vdd {rpu}
rinn xn tonen {rin}
rdacn xn dacn {rdac}
rpun xn vdd {rpu}
c1p xp outn {c1}
c1n xn outp {c1}
rnextp outp next {rnext}
rnextn outn next {rnext}
xdut xp xn outp outn mid ibias vdd 0 opamp

* ideal integrator with the same sources
ridealinp xip tonep {rin}
ridealdacp xip dacp {rdac}
ridealpup xip vdd {rpu}
ridealinn xin tonen {rin}
ridealdacn xin dacn {rdac}
ridealpun xin vdd {rpu}
cidealp xip oin {c1}
cidealn xin oip {c1}
ridealnextp oip next {rnext}
ridealnextn oin next {rnext}
eidealp oip mid xip xin {ideal_gain/2}
eidealn oin mid xin xip {ideal_gain/2}

* record from a quarter period before its first sample to a quarter period after its last
* A 0.25 ns step bound moved no figure by more than 0.2 % against 0.05 ns on the schematic.
* KLU runs the extracted op-amp about three times faster than the default solver.
.tran 0.25n {(settle + record + 0.25)*period} {(settle - 0.25)*period} 0.25n
.options klu

.csparam period={period}
.csparam first_sample={settle*period}
.csparam periods={record}
.csparam c1={c1}
.csparam rdac={rdac}

.control
set num_threads=1
run
let vdd_v = v(vdd)[0]
let vg = v(xp) - v(xn)
let vg_cm = (v(xp) + v(xn))/2 - (v(xip) + v(xin))/2
let vc = v(xp) - v(outn) - v(xn) + v(outp)
let vc_ideal = v(xip) - v(oin) - v(xin) + v(oip)
wrdata integrator_step.dat vg vg_cm vc vc_ideal
echo period_s $&period > integrator_step.par
echo first_sample_s $&first_sample >> integrator_step.par
echo periods $&periods >> integrator_step.par
echo c1_f $&c1 >> integrator_step.par
echo rdac_ohm $&rdac >> integrator_step.par
echo vdd_v $&vdd_v >> integrator_step.par
.endc
.end
