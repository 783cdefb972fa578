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
tran 5n 75u 0 10n
set wr_singlescale
set wr_vecnames
wrdata current.txt v(clk) i(vdd)
.endc
.end
