* ripple bench of relax_osc
.param ripple_mhz=1.3 ripple_mv=100 phase=0
.param megahertz={ripple_mhz} millivolts={ripple_mv}
.param ripple_period={1u / megahertz} ripple_peak={millivolts / 2000}
.param onset={42u + phase * ripple_period / 4}

xdut vdd 0 clk relax_osc
cclk clk 0 100f

* Add a square ripple centred on the supply, switched on at onset with 10 ns edges
vsupply clean 0 {vdd}
vripple vdd clean pwl(0 0 {onset} 0 {onset + 10n} {ripple_peak}
+ {onset + ripple_period / 2} {ripple_peak} {onset + ripple_period / 2 + 10n} {-ripple_peak}
+ {onset + ripple_period} {-ripple_peak} {onset + ripple_period + 10n} {ripple_peak}) r={onset + 10n}

* Start near the live bias, with ramp at vlow and q high
.nodeset v(xdut.pbias)={vdd-1.1} v(xdut.nbias)=0.65 v(xdut.vhigh)=1.05 v(xdut.vlow)=0.35
.ic v(xdut.ramp)=0.35 v(xdut.q)={vdd} v(xdut.qb)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Write the starting point for the rails check, before any ripple
tran 1n 2n
set filetype=ascii
write start.raw
destroy all

* Run the clean stretch and six rippled periods at four phases of the ripple, a quarter period apart
foreach step 0 1 2 3
  alterparam phase=$step
  reset
  tran 5n 125u 0 10n
  wrdata ripple_{$step}.txt v(clk) v(vdd)
  destroy all
end
.endc
.end
