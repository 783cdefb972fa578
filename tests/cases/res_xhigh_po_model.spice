* Hand-written case for abiwake.resistor_tc: a resistor subcircuit in the form of the kit's res_xhigh_po
* model, with other numbers, so that the reader takes the numbers from the file.

.subckt  sky130_fd_pr__res_other r0 r1 sub
.param  leff = {l-9.9}
.model resbody r tc1 = 1 tc2 = 1 tnom = 1
.ends sky130_fd_pr__res_other

.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
* Effective length and width
.param  leff = {l-0.5}
+ weff = {w-0.1}
+ rbody0 = {own_sheet*leff/weff}

rend1 r0 t1 reshead r = {100}
rbody t1 t2 resbody r = {rbody0*(1+abs(v(t1,t2))*1e-3)}
rend2 t2 r1 reshead r = {100}

.model resbody r tc1 = {-1e-3-1e-7*own_sheet} tc2 = 4e-6 tnom = 20

.model reshead r tc1 = -4e-4 tc2 = -1e-5 tnom = 20

.ends sky130_fd_pr__res_xhigh_po
