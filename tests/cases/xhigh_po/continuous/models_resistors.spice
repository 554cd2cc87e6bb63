* a small stand-in for the kit's resistor models, in the same form around the xhigh_po body

.subckt sky130_fd_pr__res_generic_po r0 r1 mult=1
+ w=1 l=1
rbody r0 r1 {sheet_rs*l/w}
.ends sky130_fd_pr__res_generic_po

.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
* heads and body
+ 
.param rbody = {sheet_rs*l/w}
rend1 r0 t1 100
rend2 t2 r1 100
rbody t1 t2 resbody r = {rbody*(1+0*abs(v(t1,t2)))*
+ (1+0*v(sub,r1)) }

.model resbody r tc1 = {-1e-3-5e-7*sheet_rs} tc2 = 4e-6 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
