* current bench of relax_osc
xdut vdd 0 clk relax_osc
vdd vdd 0 {vdd}
cclk clk 0 100f

* Start near the live bias, with ramp at vlow and q high
.nodeset v(xdut.pbias)={vdd-1.1} v(xdut.nbias)=0.65 v(xdut.vhigh)=1.05 v(xdut.vlow)=0.35
.ic v(xdut.ramp)=0.35 v(xdut.q)={vdd} v(xdut.qb)=0

.control
set num_threads=1

* Write the starting point for the rails check
tran 1n 2n
set filetype=ascii
write start.raw
destroy all

* Run five periods at 67 kHz or more
* The 50 ns maximum step comes from a convergence run at ff_hot, the corner with the largest idd_ua, on the
* schematic. Against 1.5563 uA at a 2 ns step, idd_ua read 1.5539, 1.5543, 1.5545, 1.5626, 1.5270 and 1.9052 uA
* at 5, 10, 20, 50, 100 and 200 ns, and a tenth of its distance to the 3 uA limit is 0.144 uA. At 200 ns the
* block made spurious edges, so the step is held a factor of two inside the coarsest one that passed.
tran 5n 75u 0 50n
set wr_singlescale
set wr_vecnames
wrdata current.txt v(clk) i(vdd)
.endc
.end
