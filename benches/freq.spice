* freq bench of relax_osc
xdut vdd 0 clk relax_osc
vdd vdd 0 {vdd}
cclk clk 0 100f

* Maximum step of the long transients, which --at max_step=2e-9 overrides
* The step study (make steps) against a 2 ns reference gives 50 ns. It ran at ss_cold, ss_cold_2v5 and ff_hot_5v0,
* where freq_khz, duty_pct and the fifth rise lie nearest their limits, and over the 40 samples at tt. Nearest a
* tenth of its distance at 50 ns is sigma over mean, 0.04487 at 2 ns and 0.04523 at 50 ns, a move of 0.00036
* where 0.00048 is allowed, then duty_pct at ff_hot_5v0, 51.80 and 51.92 %, 0.117 where 0.308 is allowed.
* At 100 ns the block runs at 301 kHz at ff_hot_5v0. Repeat the study when the margin of sigma over mean falls
* below 0.0036 or that of duty_pct below 1.2 %.
.param max_step=50n
.csparam max_step={max_step}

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
tran 5n 75u 0 $&max_step
let half = v(vdd)[0] / 2
let r2 = 0
let r3 = 0
let r4 = 0
let r5 = 0
let f3 = 0
let f4 = 0
let f5 = 0
meas tran r2 when v(clk)=half rise=2
meas tran r3 when v(clk)=half rise=3
meas tran r4 when v(clk)=half rise=4
meas tran r5 when v(clk)=half rise=5
meas tran f3 when v(clk)=half fall=3
meas tran f4 when v(clk)=half fall=4
meas tran f5 when v(clk)=half fall=5

* Skip two periods and average the next three
* CLK starts high, so the third fall follows the second rise.
let freq_khz = 0
let duty_pct = 0
if r5 > 0
  let freq_khz = 3e-3 / (r5 - r2)
  let duty_pct = 100 * ((f3 - r2) + (f4 - r3) + (f5 - r4)) / (r5 - r2)
end
echo freq_khz = $&freq_khz
echo duty_pct = $&duty_pct
.endc
.end
