* startup bench of relax_osc
xdut vdd 0 clk relax_osc
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
cclk clk 0 100f

* Maximum step of the long transients, which --at max_step=2e-9 overrides
* Take 50 ns, at which every figure and window test moves by less than a tenth of its distance to its limit
* from a 2 ns run at the corner where it is nearest that limit (make steps, where first_edge_us moved 0.008 us
* at ss_cold against 1.55 us allowed). At ss_cold_2v5 no step holds it. The first cycles change with the step
* there, and first_edge_us reads 29.07 us at 2 ns and 31.53 to 31.54 us at 10, 20 and 50 ns, a move of 2.46 us
* where 2.09 us is allowed.
* At sf_cold_2v5 it reads 27.6 to 31.6 us from 1 to 100 ns. At ff the rejected period nearest the window moved
* by 3.43 kHz at 20 ns against 2.58 allowed, and by 0.16 kHz at 50 ns. At 100 ns first_edge_us reads 63.96 us
* at ff_hot_5v0, past its limit.
.param max_step=50n
.csparam max_step={max_step}

* Hold pbias at VDD and nbias at VSS for the escape point, through resistors that open for the power-up
vpbias pbias_held 0 {vdd}
rpbias pbias_held xdut.pbias 1m
vnbias nbias_held 0 0
rnbias nbias_held xdut.nbias 1m

.control
set num_threads=1

* Read the drive out of the zero-current state: the larger of the two held currents, never their sum
op
let pbias_held_na = -i(vpbias) * 1e9
let nbias_held_na = i(vnbias) * 1e9
let dead_drive_na = pbias_held_na
if nbias_held_na > pbias_held_na
  let dead_drive_na = nbias_held_na
end
echo pbias_held_na = $&pbias_held_na
echo nbias_held_na = $&nbias_held_na
echo dead_drive_na = $&dead_drive_na
set filetype=ascii
write held.raw
destroy all

* Open the holds, then ramp VDD from every node at zero
alter rpbias = 1e15
alter rnbias = 1e15
alter vpbias dc = 0
tran 5n 110u 0 $&max_step uic
set wr_singlescale
set wr_vecnames

* Write the time to full double precision, because ngspice steps by femtoseconds after the ramp's corner
set numdgt=16
wrdata startup.txt v(vdd) v(clk)
.endc
.end
