* summer_startup: power-up of the summer op-amp from 0 V, and its recovery from the stuck state

* provisional network of the summer until the passives step: inputs, feedback, pull-ups, comparator load
.param rin=50k rfb=50k rpu=100k cload=0.05p ibias=5u

* supply ramp of the power-up cases
.param ramp=1u

* Cases 0 and 1 share one supply that starts at 0 V, so the operating point at t = 0 has every node at 0 V.
vdd vdd 0 pwl(0 0 {ramp} {vdd})

* case 0: power-up with the inputs held at 0 V
emid0 mid0 0 vdd 0 0.5
iib0 vdd ibias0 pwl(0 0 {ramp} {ibias})
rin0p xp0 0 {rin}
rin0n xn0 0 {rin}
rfb0p xp0 outn0 {rfb}
rfb0n xn0 outp0 {rfb}
rpu0p xp0 vdd {rpu}
rpu0n xn0 vdd {rpu}
cl0p outp0 0 {cload}
cl0n outn0 0 {cload}
xsum0 xp0 xn0 outp0 outn0 mid0 ibias0 vdd 0 summer

* case 1: power-up with the inputs at vdd/2
emid1 mid1 0 vdd 0 0.5
iib1 vdd ibias1 pwl(0 0 {ramp} {ibias})
rin1p xp1 mid1 {rin}
rin1n xn1 mid1 {rin}
rfb1p xp1 outn1 {rfb}
rfb1n xn1 outp1 {rfb}
rpu1p xp1 vdd {rpu}
rpu1n xn1 vdd {rpu}
cl1p outp1 0 {cload}
cl1n outn1 0 {cload}
xsum1 xp1 xn1 outp1 outn1 mid1 ibias1 vdd 0 summer

* case 2: supply up and inputs at 0 V, released at t = 0 from outputs at 0 V and first-stage drains near vdd
vdd2 vdd2 0 {vdd}
emid2 mid2 0 vdd2 0 0.5
iib2 vdd2 ibias2 {ibias}
rin2p xp2 0 {rin}
rin2n xn2 0 {rin}
rfb2p xp2 outn2 {rfb}
rfb2n xn2 outp2 {rfb}
rpu2p xp2 vdd2 {rpu}
rpu2n xn2 vdd2 {rpu}
cl2p outp2 0 {cload}
cl2n outn2 0 {cload}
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
