* fully differential folded cascode, NMOS input, sized by studies/folded_cascode/run.py

.subckt opamp_fc inp inn outp outn vcm ibias vdd vss

* bias diode
XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=5 L={{ diode.length }} m={{ diode.fingers }}

* input pair and tail
XM1 fn inp tail vss sky130_fd_pr__nfet_01v8 W=5 L={{ pair.length }} m={{ pair.fingers }}
XM2 fp inn tail vss sky130_fd_pr__nfet_01v8 W=5 L={{ pair.length }} m={{ pair.fingers }}
XM0 tail ibias vss vss sky130_fd_pr__nfet_01v8 W=5 L={{ tail.length }} m={{ tail.fingers }}

* folding sources, gates from the CMFB
XM3 fp cmfb vdd vdd sky130_fd_pr__pfet_01v8 W=5 L={{ source.length }} m={{ source.fingers }}
XM4 fn cmfb vdd vdd sky130_fd_pr__pfet_01v8 W=5 L={{ source.length }} m={{ source.fingers }}

* cascodes
XM5 outp vbp fp vdd sky130_fd_pr__pfet_01v8 W=5 L={{ pcascode.length }} m={{ pcascode.fingers }}
XM6 outn vbp fn vdd sky130_fd_pr__pfet_01v8 W=5 L={{ pcascode.length }} m={{ pcascode.fingers }}
XM7 outp vbn sp vss sky130_fd_pr__nfet_01v8 W=5 L={{ ncascode.length }} m={{ ncascode.fingers }}
XM8 outn vbn sn vss sky130_fd_pr__nfet_01v8 W=5 L={{ ncascode.length }} m={{ ncascode.fingers }}

* sinks
XM9 sp ibias vss vss sky130_fd_pr__nfet_01v8 W=5 L={{ sink.length }} m={{ sink.fingers }}
XM10 sn ibias vss vss sky130_fd_pr__nfet_01v8 W=5 L={{ sink.length }} m={{ sink.fingers }}

* Cascode gates come from ideal sources, so the whole current budget goes to the signal path.
vbp vbp vss {{ '%.4f' % vbp }}
vbn vbn vss {{ '%.4f' % vbn }}

* The sense resistors are ideal and large, and the CMFB amplifier is an E-source. Both stand in
* for a real CMFB in this study only, because a 145 kOhm sense would swamp the cascode output.
rsp outp sense {{ sense }}
rsn outn sense {{ sense }}
vcmref cmref vss {{ '%.4f' % vcmfb }}
ecmfb cmfb cmref sense vcm {{ cmfb_gain }}

.ends opamp_fc
