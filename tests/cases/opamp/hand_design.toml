# Design point of the hand-sized integrator op-amp, kept as the design-point tests' input.
# gm/ID and gds/ID are the kit's values at each device's own current density and bias.
ibias_a = 5e-6

[gm_id]
pair = 20.7
driver = 14.5
cm_pair = 22.0

[gds_id]
pair = 0.197
load = 0.027
driver = 0.185
sink = 0.097

[load]
rnext_ohm = 50e3
# virtual ground of the next integrator and the output common mode
vnext_v = 1.08
vocm_v = 0.9
cint_f = 0.5e-12
cwire_f = 0.2e-12
# first-stage output node: gate of the driver and the drains on it
c1_f = 0.07e-12
# junction capacitance on each output
cout_f = 0.05e-12

# the CMFB pair's gate on the sense node
[cmfb]
pair_cgg_f = 0.1e-12

[kit]
mim_f_per_um2 = 2e-15
mim_dw_um = 0.15
res_high_po_ohm_sq = 325
res_high_po_dl_um = 0.247
res_high_po_head_ohm_um = 345.8
