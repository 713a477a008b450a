* cmloop_known: a loop of known gain, opened like benches/opamp_cmloop.sp (its control block is appended by the test)
* A transconductance drives node o (Ro, Co), a resistor Rs leads to the sense node with Ca, and
* the loaded side sense_loop carries Cb, as the CMFB pair's gate does. With both sides joined,
* T(s) = gm (Ro || 1/(s Co) || (Rs + 1/(s (Ca + Cb)))) / (1 + s Rs (Ca + Cb)).
.param gm=1m ro=1meg co=2p rs=30k ca=50f cb=250f
gdrive o 0 sense_loop 0 {gm}
ro o 0 {ro}
co o 0 {co}
rs o sense {rs}
ca sense 0 {ca}
cb sense_loop 0 {cb}
