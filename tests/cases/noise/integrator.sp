* integrator noise: the first integrator with its resistors, C1 and the sized op-amp, input-referred noise over the band

* today's passives in ohms and farads, with the DAC resistor equal to rin
.param rin=50e3 rpu=100e3 rnext=50e3 c1=3.2368e-12 ibias=5e-6

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vnext next 0 {0.6*vdd}
iib vdd ibias {ibias}

* one input source for .noise, split into the two halves by noiseless controlled sources
vin u 0 dc 0 ac 1
einp inp mid u 0 0.5
einn inn mid u 0 -0.5

* first integrator, the DAC legs held at mid-rail for the operating point
rinp xp inp {rin}
rdacp xp mid {rin}
rpup xp vdd {rpu}
rinn xn inn {rin}
rdacn xn mid {rin}
rpun xn vdd {rpu}
c1p xp outn {c1}
c1n xn outp {c1}
rnextp outp next {rnext}
rnextn outn next {rnext}

* C1 leaves the outputs without a DC path, so the differential output is fed back to the
* virtual grounds through a pole at 1/(2 pi 1e12) Hz. Only controlled sources, a capacitor and
* a resistor marked noisy=0 make the path, so it adds no noise, and its loop gain in band is
* below 1e-13.
efb fb 0 outp outn 1
rfb fb fbf 1 noisy=0
cfb fbf 0 1e12
gfbp xp 0 fbf 0 1m
gfbn xn 0 fbf 0 -1m

xdut xp xn outp outn mid ibias vdd 0 opamp

* bins 3 to 32 of a 4096-point record at 32 MHz, each device's share written beside the total
.control
set num_threads=1
set noisecontrib=1
set filetype=ascii
op
noise v(outp,outn) vin lin 30 23437.5 250000 1
setplot noise1
write noise.txt
.endc
.end
