Ideal relaxation oscillator with fixed comparator delays

* set the thresholds and capacitor
.param cap = 0.7p
.param vlow = 0.35
.param vhigh = 1.05

* The case table in the control block replaces these four with alterparam.
.param iup = 80n
.param idn = 20n
.param tdh = 1u
.param tdl = 0.6u

* Hand the values the circuit was built with back to the control block, so that
* every printed parameter is the one in use after alterparam and reset.
.csparam cap = {cap}
.csparam vlow = {vlow}
.csparam vhigh = {vhigh}
.csparam iup = {iup}
.csparam idn = {idn}
.csparam tdh = {tdh}
.csparam tdl = {tdl}

* place the timing capacitor at 0.2 V
c1 ramp 0 {cap} ic=0.2

* switch between the up and down currents
b1 0 ramp i = v(q) * iup - (1 - v(q)) * idn

* Compare the ramp with each threshold. Set in_low and in_high equal to avoid
* an unknown state between them.
aup [ramp] [above_high] sense_high
alow [ramp] [above_low] sense_low
.model sense_high adc_bridge(in_low = {vhigh} in_high = {vhigh} rise_delay = 1e-12 fall_delay = 1e-12)
.model sense_low adc_bridge(in_low = {vlow} in_high = {vlow} rise_delay = 1e-12 fall_delay = 1e-12)

* delay each comparator decision
areset above_high reset delay_high
aset above_low set delay_low
.model delay_high d_buffer(rise_delay = {tdh} fall_delay = {tdh})
.model delay_low d_inverter(rise_delay = {tdl} fall_delay = {tdl})

* Latch q, starting high. Keep the latch and bridge delays at the 1 ps minimum,
* so the comparator delays are the loop delay.
aenable enable tie_high
.model tie_high d_pullup
alatch set reset enable NULL NULL q_digital q_bar latch
.model latch d_srlatch(sr_delay = 1e-12 enable_delay = 1e-12 set_delay = 1e-12 reset_delay = 1e-12
+ rise_delay = 1e-12 fall_delay = 1e-12 ic = 1)
aq [q_digital] [q] to_analog
.model to_analog dac_bridge(out_low = 0 out_high = 1 t_rise = 1n t_fall = 1n)

.control
set num_threads=1

* list the cases
compose up_currents values 80e-9 80e-9 20e-9 20e-9
compose down_currents values 20e-9 20e-9 80e-9 80e-9
compose high_delays values 1e-6 0.6e-6 1e-6 0.6e-6
compose low_delays values 0.6e-6 1e-6 0.6e-6 1e-6

let index = 0
foreach case 1 2 3 4

  * load the case
  let value = up_currents[index]
  alterparam iup = $&value
  let value = down_currents[index]
  alterparam idn = $&value
  let value = high_delays[index]
  alterparam tdh = $&value
  let value = low_delays[index]
  alterparam tdl = $&value
  reset

  * run from the ramp at 0.2 V with q high
  save v(q) v(ramp)
  tran 2n 235u 0 2n uic

  * time the second to sixth rising edges of q
  meas tran edge_rise2 when v(q)=0.5 rise=2
  meas tran edge_rise3 when v(q)=0.5 rise=3
  meas tran edge_rise4 when v(q)=0.5 rise=4
  meas tran edge_rise5 when v(q)=0.5 rise=5
  meas tran edge_rise6 when v(q)=0.5 rise=6

  * time the falling edges inside those periods
  meas tran edge_fall3 when v(q)=0.5 fall=3
  meas tran edge_fall4 when v(q)=0.5 fall=4
  meas tran edge_fall5 when v(q)=0.5 fall=5
  meas tran edge_fall6 when v(q)=0.5 fall=6

  * average over four periods
  let span = edge_rise6 - edge_rise2
  let high = edge_fall3 - edge_rise2 + edge_fall4 - edge_rise3 + edge_fall5 - edge_rise4 + edge_fall6 - edge_rise5
  let period = span / 4
  let duty = high / span

  * print the case
  echo cap_$case = $&cap
  echo vlow_$case = $&vlow
  echo vhigh_$case = $&vhigh
  echo iup_$case = $&iup
  echo idn_$case = $&idn
  echo tdh_$case = $&tdh
  echo tdl_$case = $&tdl
  echo period_$case = $&period
  echo duty_$case = $&duty

  let index = index + 1
  destroy all
end

quit
.endc
.end
