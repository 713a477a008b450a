* opamp_vx: input common-mode sweep of the integrator op-amp, outputs held balanced

* resistors of one half, and the virtual grounds' share of vdd
.include ../netlist/sky130/passives.spice

.param ibias=5u

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vnext next 0 {vx_fraction*vdd}
iib vdd ibias {ibias}
vx x 0 {vdd/2}

* differential-only feedback holding the outputs balanced
efb fb 0 outp outn 1
rfb fb fbf 1
cfb fbf 0 1e12
ep inp x fbf 0 -0.5m
en inn x fbf 0 0.5m

* load: the second integrator's and summer's input resistors
r2p outp next {r2}
r2n outn next {r2}
ra1p outp next {ra1}
ra1n outn next {ra1}

xdut inp inn outp outn mid ibias vdd 0 opamp

.control
set num_threads=1
save @m.xdut.xm0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]
dc vx 0.5 1.6 0.005
let tail_vds = @m.xdut.xm0.msky130_fd_pr__nfet_01v8[vds]
let tail_vdsat = @m.xdut.xm0.msky130_fd_pr__nfet_01v8[vdsat]
let pair_vds = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds]
let pair_vdsat = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]
wrdata vx.dat tail_vds tail_vdsat pair_vds pair_vdsat
.endc
.end
