* res_high_po_0p35 with its body resistor ending on a node that never reaches r1
.subckt  sky130_fd_pr__res_high_po_0p35 r0 r1 b
.param  w = 0.350 l = 5 mult = 1.0
+ rcon = 589.99
+ rsheet = 1112.41
+ vc1_body = -8.46e-3
+ rbody = {l*rsheet}
rend r0 ra r = {rcon}
rhrpoly_0p35 ra rb r = {rbody*(1+abs(v(r0,r1))*vc1_body)}
.ends sky130_fd_pr__res_high_po_0p35
