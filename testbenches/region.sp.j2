* operating region of relax_osc, {{ corner.name }}
{{ library }}
.include {{ netlist }}
{{ copy }}
.temp {{ "%g" % corner.temp }}
.option gmin=1e-15 itl1={{ operating_point_iterations }} itl2={{ sweep_iterations }}
.param low_weight=0 high_weight=1 set_dc=0 reset_dc=0 span_sign=1

vdd vdd 0 {{ "%g" % corner.vdd }}
xblock vdd 0 clk {{ nets | join(" ") }} {{ cell }}

* Hold ramp at vlow or vhigh plus the shift, which vshift sweeps above an offset that keeps it inside the rails.
* The control block places a sweep with alter on vbase (added to the shift above the same offset) and vspan (its
* scale), because alter keeps full precision where the bounds of dc pass through six digits.
vshift shift 0 dc {{ "%g" % offset }}
vbase base 0 dc {{ "%g" % offset }}
vspan span 0 dc 1
elevel held 0 value={v(vlow) * low_weight + v(vhigh) * high_weight + (v(shift) - {{ "%g" % offset }}) * v(span) * span_sign + (v(base) - {{ "%g" % offset }})}
vhold hold held dc 0 ac 1
rhold hold ramp {{ "%g" % held_resistance }}

* Force the latch with the comparators broken off set and reset
vset set 0 dc {set_dc}
vreset reset 0 dc {reset_dc}
{{ nodeset }}
{% macro hold(point, sign=1) %}
alterparam low_weight={{ 1 if point.level == "vlow" else 0 }}
alterparam high_weight={{ 1 if point.level == "vhigh" else 0 }}
alterparam set_dc={{ "%g" % (corner.vdd if point.q_high else 0) }}
alterparam reset_dc={{ "%g" % (0 if point.q_high else corner.vdd) }}
alterparam span_sign={{ sign }}
reset
save all {{ vectors | join(" ") }}
{% endmacro %}
{% macro written(name) %}
write {{ name }}.raw
wrdata {{ name }}.txt {{ columns | join(" ") }} {{ vectors | join(" ") }}
{% endmacro %}

.control
set num_threads=1
set filetype=ascii
set wr_vecnames
set wr_singlescale
{% for point in first %}
{% set start = "%.15g" % (offset + point.start) %}
{% set step = "%.15g" % point.step %}
{% set side = point.refine.name %}

* {{ point.name }}: ramp at {{ point.level }}, q {{ "high" if point.q_high else "low" }}
{{ hold(point) }}
dc vshift {{ start }} {{ "%.15g" % (offset + point.stop) }} {{ step }}
{{ written(point.name) }}
let {{ point.name }}_current = i(vhold)[{{ point.zero }}]
set {{ point.name }}_plot = $curplot

* Sweep the bracket around the trip again, one step beyond each end (six digits of $& hold the ends exactly)
meas dc {{ side }}_near when v({{ point.refine.output }})={{ "%g" % (corner.vdd / 2) }} cross=1
let {{ side }}_low = {{ start }} + {{ step }} * floor(({{ side }}_near - {{ start }}) / {{ step }})
let {{ side }}_start = {{ side }}_low - {{ "%.15g" % point.refine.step }}
let {{ side }}_stop = {{ side }}_low + {{ "%.15g" % (point.step + point.refine.step) }}
dc vshift $&{{ side }}_start $&{{ side }}_stop {{ "%.15g" % point.refine.step }}
{{ written(side) }}

* Place the finest sweep at the lower sample of the refined bracket, on the finest grid
meas dc {{ side }}_closer when v({{ point.refine.output }})={{ "%g" % (corner.vdd / 2) }} cross=1
let {{ side }}_index = floor(({{ side }}_closer - v(shift)[0]) / {{ "%.15g" % point.refine.step }})
let {{ side }}_base = {{ "%g" % offset }} + {{ "%.15g" % finest }} * nint((v(shift)[{{ side }}_index] - {{ "%g" % offset }}) / {{ "%.15g" % finest }})
set {{ side }}_plot = $curplot

ac lin 1 {{ "%g" % frequency }} {{ "%g" % frequency }}
let {{ point.name }}_capacitance = -imag(i(vhold)) / (2 * pi * {{ "%g" % frequency }})
set {{ point.name }}_ac = $curplot
set numdgt=17
print {{ point.name }}_capacitance
unset numdgt
{% endfor %}
{% for point in extremes %}

* {{ point.name }} held: ramp at {{ point.level }} {{ "plus" if point.sign > 0 else "less" }} the overshoot, q {{ "high" if point.q_high else "low" }}
{{ hold(point, point.sign) }}
let {{ point.name }}_span = {{ point.sign }} * {${{ point.name }}_plot}.{{ point.name }}_current / {${{ point.name }}_ac}.{{ point.name }}_capacitance * {{ "%r" % point.delay }}
alter vspan dc = {{ point.name }}_span
dc vshift {{ "%.15g" % offset }} {{ "%.15g" % (offset + 1) }} {{ "%.15g" % (1 / point.steps) }}
{{ written(point.file) }}
{% endfor %}
{% for point in trips %}

* {{ point.name }} trip: ramp at {{ point.level }}, q {{ "high" if point.q_high else "low" }}, at the finest step
{{ hold(point) }}
alter vbase dc = {${{ point.name }}_plot}.{{ point.name }}_base
dc vshift {{ "%.15g" % (offset + point.start) }} {{ "%.15g" % (offset + point.stop) }} {{ "%.15g" % point.step }}
{{ written(point.file) }}
{% endfor %}
.endc
.end
