* startup bench of relax_osc
xdut vdd 0 clk relax_osc
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
cclk clk 0 100f

* Maximum step of the long transients, which --at max_step=2e-9 overrides
.param max_step=10n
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
