* current bench of relax_osc
xdut vdd 0 clk relax_osc
vdd vdd 0 {vdd}
cclk clk 0 100f

* Build a copy of the block from its cells, with an ammeter in the supply of each part
vcopy copy_vdd 0 {vdd}
vbias copy_vdd copy_vdd_bias 0
vramp copy_vdd copy_vdd_ramp 0
vupper copy_vdd copy_vdd_upper 0
vlower copy_vdd copy_vdd_lower 0
vlatch copy_vdd copy_vdd_latch 0
xbias copy_vdd_bias 0 copy_pbias copy_nbias copy_vhigh copy_vlow beta_bias
xramp copy_vdd_ramp 0 copy_pbias copy_nbias copy_qb copy_ramp timing_ramp
xupper copy_vdd_upper 0 copy_pbias copy_ramp copy_vhigh copy_reset comparator
xlower copy_vdd_lower 0 copy_pbias copy_vlow copy_ramp copy_set comparator
xlatch copy_vdd_latch 0 copy_set copy_reset copy_q copy_qb copy_clk sr_latch
ccopy copy_clk 0 100f

* Start both near the live bias, with ramp at vlow and q high
.nodeset v(xdut.pbias)={vdd-1.1} v(xdut.nbias)=0.65 v(xdut.vhigh)=1.05 v(xdut.vlow)=0.35
.ic v(xdut.ramp)=0.35 v(xdut.q)={vdd} v(xdut.qb)=0
.nodeset v(copy_pbias)={vdd-1.1} v(copy_nbias)=0.65 v(copy_vhigh)=1.05 v(copy_vlow)=0.35
.ic v(copy_ramp)=0.35 v(copy_q)={vdd} v(copy_qb)=0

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
wrdata current.txt v(clk) i(vdd) v(copy_clk) i(vbias) i(vramp) i(vupper) i(vlower) i(vlatch)
.endc
.end
