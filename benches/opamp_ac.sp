* opamp_ac: open-loop response of both integrator op-amps and the summer op-amp, each with its modulator surroundings

* resistors and capacitors of one half, and the virtual grounds' share of vdd
.include ../netlist/sky130/passives.spice

.param ibias=5u
.param vx={vx_fraction*vdd}

* The resonator's T-network seen from one end with the other end at AC ground, in the
* differential mode, where the shunt's middle stays still.
.param rtee={rt + rsh*rt/(rsh + 2*rt)}

* Each integrator's capacitor ends in a replica of its virtual ground: the virtual ground's
* capacitance from the include and the input network's resistance to AC ground.
.param rvg1={1/(1/r1 + 1/rdac + 1/rpu1 + 1/rtee)}
.param rvg2={1/(1/r2 + 1/rpu2)}

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vvx vxref 0 {vx}

* first integrator's op-amp
iib vdd ibias {ibias}

* virtual grounds: input and DAC from vdd/2 (the DAC's mean), pull-up, and in place of the
* resonator's T-network its common-mode path of two arms to vdd/2
rinp xp mid {r1}
rdacp xp mid {rdac}
rpup xp vdd {rpu1}
rtp xp mid {2*rt}
rinn xn mid {r1}
rdacn xn mid {rdac}
rpun xn vdd {rpu1}
rtn xn mid {2*rt}

* C1 with its output end held, and the virtual ground's own capacitance, load the input side
* as they do in the integrator; C1 then divides the input with the pair's gate capacitance
cinp xp 0 {c1 + cvg1}
cinn xn 0 {c1 + cvg1}

* differential test signal
vacp inp xp dc 0 ac 0.5
vacn inn xn dc 0 ac -0.5

* DC feedback on the differential mode only; the huge capacitor opens the loop above a microhertz
efb fb 0 outp outn 1
rfb fb fbf 1
cfb fbf 0 1e12
gfbp xp 0 fbf 0 1m
gfbn xn 0 fbf 0 -1m

* load: second integrator's and summer's input resistors, C1 into the replica, wiring
r2p outp vxref {r2}
r2n outn vxref {r2}
ra1p outp vxref {ra1}
ra1n outn vxref {ra1}
c1p outp vg1p {c1}
c1n outn vg1n {c1}
cvg1p vg1p 0 {cvg1}
cvg1n vg1n 0 {cvg1}
rvg1p vg1p vxref {rvg1}
rvg1n vg1n vxref {rvg1}
cwp outp 0 {wire1}
cwn outn 0 {wire1}

* supply of the op-amp alone, for its current
vsupply vdd vdd_opamp 0

xdut inp inn outp outn mid ibias vdd_opamp 0 opamp

* second integrator's op-amp
iib2 vdd ibias2 {ibias}

* virtual grounds: input from the first integrator's output at vdd/2, pull-up
r2inp x2p mid {r2}
rpu2p x2p vdd {rpu2}
r2inn x2n mid {r2}
rpu2n x2n vdd {rpu2}
cin2p x2p 0 {c2 + cvg2}
cin2n x2n 0 {c2 + cvg2}

vac2p in2p x2p dc 0 ac 0.5
vac2n in2n x2n dc 0 ac -0.5

efb2 fb2 0 out2p out2n 1
rfb2 fb2 fbf2 1
cfb2 fbf2 0 1e12
gfb2p x2p 0 fbf2 0 1m
gfb2n x2n 0 fbf2 0 -1m

* load: summer's input resistor, the resonator's T-network to the first virtual ground, C2 into
* the replica, wiring
ra2p out2p vxref {ra2}
ra2n out2n vxref {ra2}
rt2ap out2p tee2p {rt}
rt2bp tee2p vxref {rt}
rt2an out2n tee2n {rt}
rt2bn tee2n vxref {rt}
rsh2 tee2p tee2n {rsh}
c2p out2p vg2p {c2}
c2n out2n vg2n {c2}
cvg2p vg2p 0 {cvg2}
cvg2n vg2n 0 {cvg2}
rvg2p vg2p vxref {rvg2}
rvg2n vg2n vxref {rvg2}
cw2p out2p 0 {wire2}
cw2n out2n 0 {wire2}

vsupply2 vdd vdd_opamp2 0

xdut2 in2p in2n out2p out2n mid ibias2 vdd_opamp2 0 opamp2

* summer op-amp
iib_summer vdd ibias_summer {ibias}

* virtual grounds: the a0 and kb T-networks, the a1 and a2 paths, all from vdd/2, the pull-up,
* and the feedback resistor's input end at the output common mode
ra0ap mid a0p {ra0_arm}
ra0bp a0p xsp {ra0_arm}
ra0an mid a0n {ra0_arm}
ra0bn a0n xsn {ra0_arm}
ra0sh a0p a0n {ra0_shunt}
rkbap mid kbp {rkb_arm}
rkbbp kbp xsp {rkb_arm}
rkban mid kbn {rkb_arm}
rkbbn kbn xsn {rkb_arm}
rkbsh kbp kbn {rkb_shunt}
ra1sp xsp mid {ra1}
ra1sn xsn mid {ra1}
ra2sp xsp mid {ra2}
ra2sn xsn mid {ra2}
rspup xsp vdd {rspu}
rspun xsn vdd {rspu}
rsfinp xsp mid {rsf}
rsfinn xsn mid {rsf}
cinsp xsp 0 {cvgs}
cinsn xsn 0 {cvgs}

vacsp insp xsp dc 0 ac 0.5
vacsn insn xsn dc 0 ac -0.5

efbs fbs 0 outsp outsn 1
rfbs fbs fbsf 1
cfbs fbsf 0 1e12
gfbsp xsp 0 fbsf 0 1m
gfbsn xsn 0 fbsf 0 -1m

* load: the feedback resistor into the summer's virtual ground, which the loop holds at Vx,
* comparator input and wiring
rsfp outsp vxref {rsf}
rsfn outsn vxref {rsf}
cwsp outsp 0 {wires}
cwsn outsn 0 {wires}

vsupply_summer vdd vdd_summer 0

xsummer insp insn outsp outsn mid ibias_summer vdd_summer 0 summer

.control
set num_threads=1
op
let vx_v = v(inp)
let vocm_v = (v(outp) + v(outn))/2
let opamp_idd_ua = (i(vsupply) + @iib[dc])*1e6
print vx_v vocm_v opamp_idd_ua
let opamp2_vx_v = v(in2p)
let opamp2_vocm_v = (v(out2p) + v(out2n))/2
let opamp2_idd_ua = (i(vsupply2) + @iib2[dc])*1e6
print opamp2_vx_v opamp2_vocm_v opamp2_idd_ua
let summer_vx_v = v(insp)
let summer_vocm_v = (v(outsp) + v(outsn))/2
let summer_idd_ua = (i(vsupply_summer) + @iib_summer[dc])*1e6
print summer_vx_v summer_vocm_v summer_idd_ua
ac dec 50 1 1g

* first integrator's op-amp
let gain = v(outp) - v(outn)
meas ac gain_db find vdb(gain) at=10
meas ac ugf when vdb(gain)=0
let phase = 180/pi*cph(gain)
meas ac phase_ugf find phase at=ugf
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phase_ugf
print ugf_mhz pm_deg

* second integrator's op-amp, then the summer, printed under the same names
let gain2 = v(out2p) - v(out2n)
meas ac opamp2_gain_db find vdb(gain2) at=10
meas ac opamp2_ugf when vdb(gain2)=0
let phase2 = 180/pi*cph(gain2)
meas ac opamp2_phase_ugf find phase2 at=opamp2_ugf
let gain_db = opamp2_gain_db
let ugf_mhz = opamp2_ugf/1e6
let pm_deg = 180 + opamp2_phase_ugf
print gain_db ugf_mhz pm_deg

let gain_summer = v(outsp) - v(outsn)
meas ac summer_gain_db find vdb(gain_summer) at=10
meas ac summer_ugf when vdb(gain_summer)=0
let phase_summer = 180/pi*cph(gain_summer)
meas ac summer_phase_ugf find phase_summer at=summer_ugf
let gain_db = summer_gain_db
let ugf_mhz = summer_ugf/1e6
let pm_deg = 180 + summer_phase_ugf
print gain_db ugf_mhz pm_deg
.endc
.end
