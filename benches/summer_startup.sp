* summer_startup: power-up of the summer op-amp from 0 V, and its recovery from the stuck state

* resistors and capacitors of one half; each case's summer has the a0 and kb T-networks, the
* a1 and a2 paths, the pull-up, the feedback resistor, and the comparator's input with wiring
.include ../netlist/sky130/passives.spice

.param ibias=5u

* supply ramp of the power-up cases
.param ramp=1u

* Cases 0 and 1 share one supply that starts at 0 V, so the operating point at t = 0 has every node at 0 V.
vdd vdd 0 pwl(0 0 {ramp} {vdd})

* case 0: power-up with every input path held at 0 V
emid0 mid0 0 vdd 0 0.5
iib0 vdd ibias0 pwl(0 0 {ramp} {ibias})
ra0a_0p 0 a0_0p {ra0_arm}
ra0b_0p a0_0p xp0 {ra0_arm}
ra0a_0n 0 a0_0n {ra0_arm}
ra0b_0n a0_0n xn0 {ra0_arm}
ra0sh_0 a0_0p a0_0n {ra0_shunt}
rkba_0p 0 kb_0p {rkb_arm}
rkbb_0p kb_0p xp0 {rkb_arm}
rkba_0n 0 kb_0n {rkb_arm}
rkbb_0n kb_0n xn0 {rkb_arm}
rkbsh_0 kb_0p kb_0n {rkb_shunt}
ra1_0p xp0 0 {ra1}
ra1_0n xn0 0 {ra1}
ra2_0p xp0 0 {ra2}
ra2_0n xn0 0 {ra2}
rsf_0p xp0 outn0 {rsf}
rsf_0n xn0 outp0 {rsf}
rspu_0p xp0 vdd {rspu}
rspu_0n xn0 vdd {rspu}
cw_0p outp0 0 {wires}
cw_0n outn0 0 {wires}
xsum0 xp0 xn0 outp0 outn0 mid0 ibias0 vdd 0 summer

* case 1: power-up with every input path at vdd/2
emid1 mid1 0 vdd 0 0.5
iib1 vdd ibias1 pwl(0 0 {ramp} {ibias})
ra0a_1p mid1 a0_1p {ra0_arm}
ra0b_1p a0_1p xp1 {ra0_arm}
ra0a_1n mid1 a0_1n {ra0_arm}
ra0b_1n a0_1n xn1 {ra0_arm}
ra0sh_1 a0_1p a0_1n {ra0_shunt}
rkba_1p mid1 kb_1p {rkb_arm}
rkbb_1p kb_1p xp1 {rkb_arm}
rkba_1n mid1 kb_1n {rkb_arm}
rkbb_1n kb_1n xn1 {rkb_arm}
rkbsh_1 kb_1p kb_1n {rkb_shunt}
ra1_1p xp1 mid1 {ra1}
ra1_1n xn1 mid1 {ra1}
ra2_1p xp1 mid1 {ra2}
ra2_1n xn1 mid1 {ra2}
rsf_1p xp1 outn1 {rsf}
rsf_1n xn1 outp1 {rsf}
rspu_1p xp1 vdd {rspu}
rspu_1n xn1 vdd {rspu}
cw_1p outp1 0 {wires}
cw_1n outn1 0 {wires}
xsum1 xp1 xn1 outp1 outn1 mid1 ibias1 vdd 0 summer

* case 2: supply up and inputs at 0 V, released at t = 0 from outputs at 0 V and first-stage drains near vdd
vdd2 vdd2 0 {vdd}
emid2 mid2 0 vdd2 0 0.5
iib2 vdd2 ibias2 {ibias}
ra0a_2p 0 a0_2p {ra0_arm}
ra0b_2p a0_2p xp2 {ra0_arm}
ra0a_2n 0 a0_2n {ra0_arm}
ra0b_2n a0_2n xn2 {ra0_arm}
ra0sh_2 a0_2p a0_2n {ra0_shunt}
rkba_2p 0 kb_2p {rkb_arm}
rkbb_2p kb_2p xp2 {rkb_arm}
rkba_2n 0 kb_2n {rkb_arm}
rkbb_2n kb_2n xn2 {rkb_arm}
rkbsh_2 kb_2p kb_2n {rkb_shunt}
ra1_2p xp2 0 {ra1}
ra1_2n xn2 0 {ra1}
ra2_2p xp2 0 {ra2}
ra2_2n xn2 0 {ra2}
rsf_2p xp2 outn2 {rsf}
rsf_2n xn2 outp2 {rsf}
rspu_2p xp2 vdd2 {rspu}
rspu_2n xn2 vdd2 {rspu}
cw_2p outp2 0 {wires}
cw_2n outn2 0 {wires}
xsum2 xp2 xn2 outp2 outn2 mid2 ibias2 vdd2 0 summer
.ic v(outp2)=0 v(outn2)=0 v(xsum2.d1)={vdd-0.02} v(xsum2.d2)={vdd-0.02}

.control
set num_threads=1
* The run is twice the start-up limit long, so a late start still fails it; 10 ns steps keep the extracted
* view to about two minutes a corner.
tran 10n 10u
let last = length(time) - 1

* settled: output common mode and Vx within 10 mV of their final values
let band = 0.01
foreach case 0 1 2
  let vocm = (v(outp$case) + v(outn$case))/2
  let vx = (v(xp$case) + v(xn$case))/2
  let vocm_end = vocm[last]
  let vx_end = vx[last]
  let outside = (abs(vocm - vocm_end) gt band) or (abs(vx - vx_end) gt band)
  let startup_us = vecmax(time*outside)*1e6
  let vx_final_v = vx_end
  let vocm_error_mv = abs(vocm_end - v(mid$case)[last])*1e3
  print startup_us vx_final_v vocm_error_mv
end
.endc
.end
