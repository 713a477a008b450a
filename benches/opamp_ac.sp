* opamp_ac: open-loop response of the integrator op-amp and of the summer op-amp, each with its modulator load

* provisional passives of the first integrator
.param rin=50k rdac=50k rpu=100k rnext=50k cint=0.5p cwire=0.2p ibias=5u

* virtual ground from the input, DAC and pull-up resistors; the DAC averages to vdd/2
.param gsum={1/rin + 1/rdac + 1/rpu}
.param vx={(vdd/2*(1/rin + 1/rdac) + vdd/rpu)/gsum}

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vnext next 0 {vx}
iib vdd ibias {ibias}

* input networks
rinp xp mid {rin}
rdacp xp mid {rdac}
rpup xp vdd {rpu}
rinn xn mid {rin}
rdacn xn mid {rdac}
rpun xn vdd {rpu}

* differential test signal
vacp inp xp dc 0 ac 0.5
vacn inn xn dc 0 ac -0.5

* DC feedback on the differential mode only; the huge capacitor opens the loop above a microhertz
efb fb 0 outp outn 1
rfb fb fbf 1
cfb fbf 0 1e12
gfbp xp 0 fbf 0 1m
gfbn xn 0 fbf 0 -1m

* load: next integrator's input resistors, integrating capacitor, wiring
rnp outp next {rnext}
rnn outn next {rnext}
cip outp 0 {cint}
cin outn 0 {cint}
cwp outp 0 {cwire}
cwn outn 0 {cwire}

* supply of the op-amp alone, for its current
vsupply vdd vdd_opamp 0

xdut inp inn outp outn mid ibias vdd_opamp 0 opamp

* provisional network of the summer until the passives step: inputs, feedback, pull-ups, comparator load
.param rsin=50k rsfb=50k rspu=100k csload=0.05p

* Vx of the summer, its inputs and feedback resistors returning to the common mode vdd/2
.param gsum_summer={1/rsin + 1/rsfb + 1/rspu}
.param vx_summer={(vdd/2*(1/rsin + 1/rsfb) + vdd/rspu)/gsum_summer}

vnext_summer next_summer 0 {vx_summer}
iib_summer vdd ibias_summer {ibias}

* summer input networks, the feedback resistors' input ends at the output common mode
rsinp xsp mid {rsin}
rsfbp xsp mid {rsfb}
rspup xsp vdd {rspu}
rsinn xsn mid {rsin}
rsfbn xsn mid {rsfb}
rspun xsn vdd {rspu}

* summer test signal
vacsp insp xsp dc 0 ac 0.5
vacsn insn xsn dc 0 ac -0.5

* summer DC feedback, differential mode only
efbs fbs 0 outsp outsn 1
rfbs fbs fbsf 1
cfbs fbsf 0 1e12
gfbsp xsp 0 fbsf 0 1m
gfbsn xsn 0 fbsf 0 -1m

* summer load: feedback resistors' output ends at the virtual ground, comparator input and wiring
rsfbop outsp next_summer {rsfb}
rsfbon outsn next_summer {rsfb}
csp outsp 0 {csload}
csn outsn 0 {csload}

vsupply_summer vdd vdd_summer 0

xsummer insp insn outsp outsn mid ibias_summer vdd_summer 0 summer

.control
set num_threads=1
op
let vx_v = v(inp)
let vocm_v = (v(outp) + v(outn))/2
let opamp_idd_ua = (i(vsupply) + @iib[dc])*1e6
print vx_v vocm_v opamp_idd_ua
let summer_vx_v = v(insp)
let summer_vocm_v = (v(outsp) + v(outsn))/2
let summer_idd_ua = (i(vsupply_summer) + @iib_summer[dc])*1e6
print summer_vx_v summer_vocm_v summer_idd_ua
ac dec 50 1 1g
let gain = v(outp) - v(outn)
meas ac gain_db find vdb(gain) at=10
meas ac ugf when vdb(gain)=0
let phase = 180/pi*cph(gain)
meas ac phase_ugf find phase at=ugf
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phase_ugf
print ugf_mhz pm_deg

* summer, printed under the same names after the integrator op-amp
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
