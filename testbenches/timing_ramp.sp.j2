* timing_ramp testbench at {{ corner.name }}
{{ library }}
.include {{ bias }}
.include {{ ramp }}
.temp {{ "%g" % corner.temp }}
.option gmin=1e-15
.param low_weight=1 high_weight=0 shift=0 qb_dc=0 hold={{ "%g" % held_resistance }} ramp_start=0

vdd vdd 0 {{ "%g" % corner.vdd }}
xbias vdd 0 pbias nbias vhigh vlow beta_bias
{{ nodeset }}
xramp vdd 0 pbias nbias qb ramp timing_ramp

* Hold ramp at vlow or vhigh plus shift, or let it go
elow level middle vlow 0 {low_weight}
ehigh middle 0 vhigh 0 {high_weight}
vhold held level dc {shift} ac 1
rhold ramp held {hold}
.ic v(ramp)={ramp_start}

* Hold qb for the operating points and switch it in the transient
vqb qb 0 dc {qb_dc} pulse(0 {{ "%g" % corner.vdd }} {{ "%g" % switching.half_period }} {{ "%g" % switching.edge }} {{ "%g" % switching.edge }} {{ "%g" % (switching.half_period - switching.edge) }} {{ "%g" % (2 * switching.half_period) }})

.control
set num_threads=1

* Figures that later points need are kept as variables, because $& reads the current plot alone and each
* analysis opens a plot of its own
{% macro sum(devices) %}{% for device in devices %}{{ " + " if not loop.first }}abs(@{{ device }}[id]){% endfor %}{% endmacro %}
{% for point in points %}

* Point {{ loop.index }}, ramp at {{ point.level }}{{ " past the threshold" if point.past }}, qb {{ "high" if point.qb_high else "low" }}
alterparam low_weight={{ 1 if point.level == "vlow" else 0 }}
alterparam high_weight={{ 1 if point.level == "vhigh" else 0 }}
alterparam qb_dc={{ "%g" % (corner.vdd if point.qb_high else 0) }}
{% if point.past %}
alterparam shift=${{ "top_shift" if point.level == "vhigh" else "bottom_shift" }}
{% else %}
alterparam shift=0
{% endif %}
alterparam hold={{ "%g" % held_resistance }}
reset
op
echo point = {{ loop.index }}
echo {{ nodes_begin }}
print all
echo {{ nodes_end }}
{% for unit in units %}
let unit_vds = @{{ unit.path }}[vds]
echo {{ unit.name }}_vds = $&unit_vds
let unit_vdsat = @{{ unit.path }}[vdsat]
echo {{ unit.name }}_vdsat = $&unit_vdsat
{% endfor %}
let source_current = {{ sum(sources) }}
let sink_current = {{ sum(sinks) }}
let pbias_diode = {{ sum(pbias_diodes) }}
let nbias_diode = {{ sum(nbias_diodes) }}
let net_current = i(vhold)
echo source_current = $&source_current
echo sink_current = $&sink_current
echo pbias_diode = $&pbias_diode
echo nbias_diode = $&nbias_diode
echo net_current = $&net_current
echo ramp = $&v(ramp)
echo vlow = $&v(vlow)
echo vhigh = $&v(vhigh)
echo pbias = $&v(pbias)
echo nbias = $&v(nbias)
{% set kept = saturation and loop.index in (saturation.top_from, saturation.bottom_from) %}
{% if loop.first %}
set start = $&v(vlow)
{% endif %}
{% if kept %}
set net_{{ loop.index }} = $&net_current
{% endif %}
ac lin 1 {{ "%g" % frequency }} {{ "%g" % frequency }}
let capacitance = -imag(i(vhold)) / (2 * pi * {{ "%g" % frequency }})
echo capacitance = $&capacitance
{% if kept %}
set capacitance_{{ loop.index }} = $&capacitance
{% endif %}
{% if loop.index == held_count and saturation %}

* Work out the overshoots past vhigh at the up slope in t_dH and past vlow at the down slope in t_dL
let up_slope = $net_{{ saturation.top_from }} / $capacitance_{{ saturation.top_from }}
let down_slope = 0 - ($net_{{ saturation.bottom_from }}) / $capacitance_{{ saturation.bottom_from }}
let top = up_slope * {{ "%.9g" % saturation.t_dh }}
let bottom = 0 - down_slope * {{ "%.9g" % saturation.t_dl }}
set top_shift = $&top
set bottom_shift = $&bottom
{% endif %}
{% endfor %}
{% if transient %}

* Switch qb with ramp free from the held vlow
alterparam low_weight=1
alterparam high_weight=0
alterparam qb_dc=0
alterparam shift=0
alterparam hold={{ "%g" % free_resistance }}
alterparam ramp_start=$start
reset
save all {% for device in sinks + passes %}@{{ device }}[id] {% endfor %}

tran {{ "%g" % switching.time_step }} {{ "%.6g" % switching.stop }} 0 {{ "%g" % switching.max_step }}
let sink_current = {{ sum(sinks) }}
let pass_current = {{ sum(passes) }}
wrdata {{ switching.file }} v(ramp) v(qb) sink_current pass_current v(pbias) v(nbias) v(vlow) v(vhigh) v(xramp.up)
{% endif %}
.endc
.end
