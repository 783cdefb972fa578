{# Measures of the sr_latch testbench, as ngspice control lines on the current transient #}

{#
  Time from the source's first pass of source_level after start to the output's next pass of out_level,
  left in the vector name (s). The output must pass before the source crosses source_level again. With
  onset_level the output is searched from the source's last pass of that level before its crossing, and
  from the start of the run when the source never passed it.
#}
{% macro delay(name, source, source_level, source_rising, out, out_level, out_rising, start, onset_level=none) %}
{% set source_sense = "rise" if source_rising else "fall" %}
{% set out_sense = "rise" if out_rising else "fall" %}
{% set beyond = "<" if source_rising else ">=" %}
{% set level = "%.12g"|format(source_level) %}
meas tran {{ name }}_in when {{ source }}={{ level }} {{ source_sense }}=1 from={{ "%.12g"|format(start) }}
{% if onset_level is none %}
let {{ name }}_onset = {{ name }}_in
{% else %}
meas tran {{ name }}_early {{ "min" if source_rising else "max" }} {{ source }} to={{ name }}_in
if {{ name }}_early {{ beyond }} {{ "%.12g"|format(onset_level) }}
  meas tran {{ name }}_onset when {{ source }}={{ "%.12g"|format(onset_level) }} {{ source_sense }}=last to={{ name }}_in
else
  let {{ name }}_onset = 0
end
{% endif %}
* Find where the source crosses back, if it does. meas keeps a time to seven digits (10 ps at 10 us), so
* the source's far side is read from 10 ps after its crossing. meas also counts a crossing in the time step
* that holds its from time, which is the source's own crossing, so the search looks for the other direction.
let {{ name }}_after = {{ name }}_in + 10p
meas tran {{ name }}_late {{ "min" if source_rising else "max" }} {{ source }} from={{ name }}_after
if {{ name }}_late {{ beyond }} {{ level }}
  meas tran {{ name }}_limit when {{ source }}={{ level }} {{ "fall" if source_rising else "rise" }}=1 from={{ name }}_in
else
  let {{ name }}_limit = 1
end
* Take the delay itself from trig and targ, which keep it to seven digits
meas tran {{ name }}_span trig {{ source }} val={{ level }} {{ source_sense }}=1 td={{ "%.12g"|format(start) }} targ {{ out }} val={{ "%.12g"|format(out_level) }} {{ out_sense }}=1 td={{ name }}_onset
let {{ name }} = {{ name }}_span
if {{ name }}_in + {{ name }} >= {{ name }}_limit
  echo error: the output of {{ name }} passes only after the source has crossed back
end
{% endmacro %}

{#
  Delay between the half-supply crossings of an input and an output. The input's 20 ns edge is slow against
  the gates, whose trip points lie far from VDD/2, so the output is searched from the input's 10 % (or
  90 %) crossing and the delay is negative when the output leads.
#}
{% macro edge_delay(name, source, source_rising, out, out_rising, vdd, start) %}
{{ delay(name, source, 0.5 * vdd, source_rising, out, 0.5 * vdd, out_rising, start, (0.1 if source_rising else 0.9) * vdd) -}}
{% endmacro %}

{# 10 to 90 % rise or 90 to 10 % fall time of the node's first such edge after start, in the vector name (s) #}
{% macro transition(name, node, vdd, rising, start) %}
{% if rising %}
{{ delay(name, node, 0.1 * vdd, true, node, 0.9 * vdd, true, start) -}}
{% else %}
{{ delay(name, node, 0.9 * vdd, false, node, 0.1 * vdd, false, start) -}}
{% endif %}
{% endmacro %}

{# Integral of a vector from start to stop, in the vector name #}
{% macro integral(name, vector, start, stop) %}
* Fail a window that leaves the run, since meas integrates only the part inside it
if {{ "%.12g"|format(start) }} < time[0] | {{ "%.12g"|format(stop) }} > time[length(time) - 1]
  echo error: the window of {{ name }} lies outside the run
end
meas tran {{ name }} integ {{ vector }} from={{ "%.12g"|format(start) }} to={{ "%.12g"|format(stop) }}
{% endmacro %}

{# Time average of a vector from start to stop, in the vector name #}
{% macro mean(name, vector, start, stop) %}
{{ integral(name ~ "_integral", vector, start, stop) -}}
let {{ name }} = {{ name }}_integral / {{ "%.12g"|format(stop - start) }}
{% endmacro %}

{#
  Charge drawn over one period from start (charge_pc), the share of the load capacitance on CLK
  (clk_load_pc), the rest (cell_pc) and the mean current at the given frequency (mean_na)
#}
{% macro supply(current, vdd, start, period, load, frequency) %}
{{ integral("drawn", current, start, start + period) -}}
let charge_pc = drawn * 1e12
let clk_load_pc = {{ "%g"|format(load) }} * {{ "%g"|format(vdd) }} * 1e12
let cell_pc = charge_pc - clk_load_pc
let mean_na = drawn * {{ "%g"|format(frequency) }} * 1e9
{% endmacro %}
