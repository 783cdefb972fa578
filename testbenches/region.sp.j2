* operating region of relax_osc, {{ corner.name }}, {{ stage }}
{{ library }}
.include {{ netlist }}
{{ copy }}
.temp {{ "%g" % corner.temp }}
.option gmin=1e-15 itl1={{ operating_point_iterations }} itl2={{ sweep_iterations }}
.param low_weight=0 high_weight=1 set_dc=0 reset_dc=0

vdd vdd 0 {{ "%g" % corner.vdd }}
xblock vdd 0 clk {{ nets | join(" ") }} {{ cell }}

* Hold ramp at vlow or vhigh plus the shift, which vshift sweeps above an offset that keeps it inside the rails
vshift shift 0 dc {{ "%g" % offset }}
elevel held 0 value={v(vlow) * low_weight + v(vhigh) * high_weight + v(shift) - {{ "%g" % offset }}}
vhold hold held dc 0 ac 1
rhold hold ramp {{ "%g" % held_resistance }}

* Force the latch with the comparators broken off set and reset
vset set 0 dc {set_dc}
vreset reset 0 dc {reset_dc}
{{ nodeset }}

.control
set num_threads=1
set filetype=ascii
set wr_vecnames
set wr_singlescale
{% for point in points %}

* {{ point.name }}: ramp at {{ point.level }}, q {{ "high" if point.q_high else "low" }}
alterparam low_weight={{ 1 if point.level == "vlow" else 0 }}
alterparam high_weight={{ 1 if point.level == "vhigh" else 0 }}
alterparam set_dc={{ "%g" % (corner.vdd if point.q_high else 0) }}
alterparam reset_dc={{ "%g" % (0 if point.q_high else corner.vdd) }}
reset
save all {{ vectors | join(" ") }}
dc vshift {{ "%.15g" % (offset + point.start) }} {{ "%.15g" % (offset + point.stop) }} {{ "%.15g" % point.step }}
write {{ point.name }}.raw
wrdata {{ point.name }}.txt {{ columns | join(" ") }} {{ vectors | join(" ") }}
{% if point.refine %}

* Sweep the bracket around the trip again, one step beyond each end (six digits of $& hold the ends exactly)
{% set start = "%.15g" % (offset + point.start) %}
{% set step = "%.15g" % point.step %}
meas dc {{ point.refine.name }}_near when v({{ point.refine.output }})={{ "%g" % (corner.vdd / 2) }} cross=1
let {{ point.refine.name }}_low = {{ start }} + {{ step }} * floor(({{ point.refine.name }}_near - {{ start }}) / {{ step }})
let {{ point.refine.name }}_start = {{ point.refine.name }}_low - {{ "%.15g" % point.refine.step }}
let {{ point.refine.name }}_stop = {{ point.refine.name }}_low + {{ "%.15g" % (point.step + point.refine.step) }}
dc vshift $&{{ point.refine.name }}_start $&{{ point.refine.name }}_stop {{ "%.15g" % point.refine.step }}
write {{ point.refine.name }}.raw
wrdata {{ point.refine.name }}.txt {{ columns | join(" ") }} {{ vectors | join(" ") }}
{% endif %}
{% if point.capacitance %}
ac lin 1 {{ "%g" % frequency }} {{ "%g" % frequency }}
let capacitance = -imag(i(vhold)) / (2 * pi * {{ "%g" % frequency }})
echo {{ point.name }}_capacitance = $&capacitance
{% endif %}
{% endfor %}
.endc
.end
