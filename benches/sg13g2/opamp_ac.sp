* opamp_ac: open-loop response of the SG13G2 integrator op-amp with its modulator load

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

.control
set num_threads=1
op
let vx_v = v(inp)
let vocm_v = (v(outp) + v(outn))/2
let opamp_idd_ua = (i(vsupply) + @iib[dc])*1e6
print vx_v vocm_v opamp_idd_ua
ac dec 50 1 1g
let gain = v(outp) - v(outn)
meas ac gain_db find vdb(gain) at=10
meas ac ugf when vdb(gain)=0
let phase = 180/pi*cph(gain)
meas ac phase_ugf find phase at=ugf
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phase_ugf
print ugf_mhz pm_deg
.endc
.end
