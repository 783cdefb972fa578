* supply bench of relax_osc
xdut vdd 0 clk relax_osc
vdd vdd 0 {vdd}
cclk clk 0 100f

* Maximum step of the long transients, which --at max_step=2e-9 overrides
.param max_step=10n
.csparam max_step={max_step}

* Start near the live bias, with ramp at vlow and q high
.nodeset v(xdut.pbias)={vdd-1.1} v(xdut.nbias)=0.65 v(xdut.vhigh)=1.05 v(xdut.vlow)=0.35
.ic v(xdut.ramp)=0.35 v(xdut.q)={vdd} v(xdut.qb)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=16

* Run the freq bench's window at each supply of the sweep
foreach supply 2.5 3.0 3.3 3.5 4.0 4.5 5.0
  alterparam vdd=$supply
  reset

  * Write the starting point for the rails check
  tran 1n 2n
  set filetype=ascii
  write start_{$supply}.raw
  destroy all

  * Run five periods at 67 kHz or more
  tran 5n 75u 0 $&max_step
  wrdata clk_{$supply}.txt v(clk)
  destroy all
end
.endc
.end
