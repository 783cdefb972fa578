* supply bench of relax_osc
xdut vdd 0 clk relax_osc
vdd vdd 0 {vdd}
cclk clk 0 100f

* Maximum step of the long transients, which --at max_step=2e-9 overrides
* The step study (make steps) against a 2 ns reference at tt keeps 10 ns. There slope_pct_per_v reads 0.2056 %/V
* against 0.2203 %/V at 2 ns, 0.015 of the 0.278 that a tenth of its distance to 3 %/V allows. At 20 ns it reads
* 0.478 %/V, which moves it by 0.257, more than a tenth of its own distance to the limit, and at 100 ns the block
* runs at 150 to 290 kHz at 3.5 and 4.5 V. Repeat the study when the slope's margin falls below 0.15 %/V.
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
