# The hand-sized integrator op-amp that the sizer replaced, kept as the design-point tests' input.
kit = "sky130"
cell = "opamp"

# Widths and lengths in um. A transistor is m parallel fingers of width w.
[bias]
device = "nfet"
w = 2.0
l = 1.0
m = 2

[pair]
device = "nfet"
w = 4.0
l = 0.5
m = 4

[tail]
device = "nfet"
w = 2.0
l = 1.0
m = 8

[load]
device = "pfet"
w = 2.0
l = 1.0
m = 4

[driver]
device = "pfet"
w = 2.8
l = 0.35
m = 12

[sink]
device = "nfet"
w = 2.0
l = 1.0
m = 12

[cm_pair]
device = "nfet"
w = 4.0
l = 0.5
m = 2

[cm_tail]
device = "nfet"
w = 2.0
l = 1.0
m = 2

[cm_load]
device = "pfet"
w = 2.0
l = 1.0
m = 1

# Resistors: res_high_po strips of width w and length l, segments in series
[zero]
device = "res_high_po"
w = 0.69
l = 14.5
segments = 1

[sense]
device = "res_high_po"
w = 0.35
l = 30.0
segments = 5

# Capacitors: one cap_mim_m3_1 plate of w by l
[miller]
device = "cap_mim_m3_1"
w = 17.5
l = 17.5

[sense_cap]
device = "cap_mim_m3_1"
w = 9
l = 7.7
