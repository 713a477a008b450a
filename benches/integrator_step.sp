* integrator_step: first integrator with its resistors, C1 and rail-to-rail DAC edges, beside an ideal integrator

* decisions of the behavioural loop, tone and record
.include integrator_step_pattern.inc

* resistors and capacitors of one half, and the virtual grounds' share of vdd
.include ../netlist/sky130/passives.spice

.param ibias=5u
.param period={1/fs} tone_hz={tone_bin/points*fs} amplitude={pwr(10, dbfs/20)}
.param vx={vx_fraction*vdd}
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

* first integrator; in place of the resonator's T-network its common-mode path of two arms to vdd/2
rinp xp tonep {r1}
rdacp xp dacp {rdac}
rpup xp vdd {rpu1}
rtp xp mid {2*rt}
rinn xn tonen {r1}
rdacn xn dacn {rdac}
rpun xn vdd {rpu1}
rtn xn mid {2*rt}
c1p xp outn {c1}
c1n xn outp {c1}
r2p outp next {r2}
r2n outn next {r2}
ra1p outp next {ra1}
ra1n outn next {ra1}
cwp outp 0 {wire1}
cwn outn 0 {wire1}
xdut xp xn outp outn mid ibias vdd 0 opamp

* ideal integrator with the same sources
ridealinp xip tonep {r1}
ridealdacp xip dacp {rdac}
ridealpup xip vdd {rpu1}
ridealtp xip mid {2*rt}
ridealinn xin tonen {r1}
ridealdacn xin dacn {rdac}
ridealpun xin vdd {rpu1}
ridealtn xin mid {2*rt}
cidealp xip oin {c1}
cidealn xin oip {c1}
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
