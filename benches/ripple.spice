* ripple bench of relax_osc
.param ripple_mhz=1.3 ripple_mv=100 phase=0 settled=1
.param megahertz={ripple_mhz} millivolts={ripple_mv}
.param ripple_period={1u / megahertz} ripple_peak={millivolts / 2000}

* Start the ripple 50 ns after the first sample past the settled edge, so that the edge is clear of its step
* The clean run leaves settled at 1 s, which holds its ripple off.
.param onset={settled + 50n + phase * ripple_period / 4}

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

* Take an 8 ns maximum step, whose figures stay within a tenth of their margin of a 2 ns run where 10 ns did not
* At ss_cold_2v5, the corner with the largest figure at 10 ns, period_dev_pct read 0.353, 0.200 and 0.172 % at
* 10, 8 and 2 ns (signoff sim at 10 and 8 ns, and the deck that it wrote for that corner run at 2 ns). At 10 ns
* it moved 0.180, more than a tenth of the 1.647 that it leaves to the 2 % limit. At 8 ns the largest figures
* are at sf_cold and ff_cold, 0.277 and 0.273 % against 0.238 and 0.189 % at 2 ns, moves of 0.039 and 0.084.
set max_step = 8n

* Write the starting point for the rails check, before any ripple
tran 1n 2n
set filetype=ascii
write start.raw
destroy all

* Run the clean stretch for T_0
* 50 us holds the fourth rising edge of a block down to 80 kHz.
tran 5n 50u 0 $max_step
wrdata clean.txt v(clk) v(vdd)

* Find the first four rising CLK edges, each at the first sample after it, or at 1 s where there is none
let half = v(vdd)[0] / 2
let points = length(time)
let high = v(clk) ge half
let rising = high[1, points - 1] * (1 - high[0, points - 2])
let stamps = time[1, points - 1] * rising + (1 - rising)
let edge0 = vecmin(stamps)
let edge1 = vecmin(stamps + (stamps le edge0))
let edge2 = vecmin(stamps + (stamps le edge1))
let edge3 = vecmin(stamps + (stamps le edge2))

* Ripple from the second rising edge, where the block has settled, and stop a quarter period after the seventh
* edge that follows, so that the six rippled periods may together run a quarter period long.
* A clean stretch without four edges gives short phase runs, which the post reads as a dead block.
let settled_edge = 2u
let clean_period = 2u
if edge3 < 1
  let settled_edge = edge1
  let clean_period = (edge3 - edge1) / 2
end
let stop_time = settled_edge + 7.25 * clean_period
set settled = $&settled_edge
set finish = $&stop_time
echo ripple after $settled s, phase runs stop at $finish s
destroy all

* Run the four phases of the ripple, a quarter period apart
foreach step 0 1 2 3
  alterparam settled=$settled
  alterparam phase=$step
  reset
  tran 5n $finish 0 $max_step
  wrdata ripple_{$step}.txt v(clk) v(vdd)
  destroy all
end
.endc
.end
