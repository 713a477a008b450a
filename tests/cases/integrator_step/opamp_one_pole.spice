* one-pole differential op-amp with an ideal output common mode, for the bench against the model
.subckt opamp inp inn outp outn vcm ibias vdd vss
.param gain=100 gbw=80e6
gpole 0 od inp inn 1
rpole od 0 {gain}
cpole od 0 {1/(2*3.141592653589793*gbw)}
eoutp outp vcm od 0 0.5
eoutn outn vcm od 0 -0.5
rbias ibias vss 100k
.ends opamp
