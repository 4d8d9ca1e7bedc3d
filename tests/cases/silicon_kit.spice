* Made-up stand-in for a kit's resistor file, shaped like the real one for the silicon bench's text tests.
* Its values are invented; it is no foundry model.
.param sw_sky130_fd_pr__res_xhigh_po_rs = 2000

.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
* body
+
.param rbody = {sw_sky130_fd_pr__res_xhigh_po_rs*l/w}
rend1 r0 t1 endmodel r = 10
rend2 t2 r1 endmodel r = 10
rbody t1 t2 bodymodel r = {rbody*(1+0.001*abs(v(t1,t2)))*
+ (1+0*v(sub,r1))}
.model bodymodel r tc1 = {-1e-3-1e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 3e-6 tnom = 25
.model endmodel r tc1 = 0
.ends sky130_fd_pr__res_xhigh_po

.subckt sky130_fd_pr__res_xhigh_po_5p73 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=5.73 mult=mult
.ends sky130_fd_pr__res_xhigh_po_5p73

.subckt sky130_fd_pr__res_xhigh_po_0p69 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=0.69 mult=mult
.ends sky130_fd_pr__res_xhigh_po_0p69
