* comparator characterisation at {{ corner }}
{{ library }}
.include {{ bias }}
.include {{ comparator }}
.temp {{ "%g"|format(temp) }}
.option gmin=1e-15

* Feed both comparators from one beta_bias, each through its own ammeter
vdd vdd 0 {{ "%g"|format(vdd) }}
vsupply_upper vdd vdd_upper 0
vsupply_lower vdd vdd_lower 0
xbias vdd 0 pbias nbias vhigh vlow beta_bias
{{ nodeset }}

* Drive both ramps as the threshold plus one swept source, so that the operating point sits at the threshold
vsweep sweep 0 dc 0 pwl(0 0 {{ "%.6g"|format(times.down) }} {{ -span }} {{ "%.6g"|format(times.up) }} {{ span }} {{ "%.6g"|format(times.end) }} {{ -span }})
eupper ramp_upper {{ reference }} sweep 0 1
elower ramp_lower vlow sweep 0 1
xupper vdd_upper 0 pbias ramp_upper {{ reference }} out_upper comparator
xlower vdd_lower 0 pbias vlow ramp_lower out_lower comparator
cupper out_upper 0 {{ "%g"|format(load) }}
clower out_lower 0 {{ "%g"|format(load) }}
{% if held is not none %}
vheld held 0 {{ "%g"|format(held) }}
{% endif %}

.control
set num_threads=1

* Take the operating point and list its nodes for the rails check
op
echo saturation nodes begin
print all
echo saturation nodes end

* Read each comparator at its threshold
{% for side in sides %}
let {{ side.name }}_tail = 0{% for instance in side.tails %} + abs(@m.x{{ side.name }}.{{ instance }}.m{{ pfet }}[id]){% endfor +%}
let {{ side.name }}_tail_node = v(x{{ side.name }}.tail)
let {{ side.name }}_mirror = v(x{{ side.name }}.mirror)
let {{ side.name }}_input = 0{% for instance in side.inputs %} + abs(@m.x{{ side.name }}.{{ instance }}.m{{ pfet }}[cgg]){% endfor +%}
{% for device in devices %}
let {{ side.name }}_vds_{{ device.name }} = @m.x{{ side.name }}.{{ device.name }}.m{{ device.model }}[vds]
let {{ side.name }}_vdsat_{{ device.name }} = @m.x{{ side.name }}.{{ device.name }}.m{{ device.model }}[vdsat]
{% endfor %}
{% if transient %}
{% for term in terms %}
{% for parameter in term.parameters %}
let {{ side.name }}_load_{{ term.number }}_{{ parameter }} = @m.x{{ side.name }}.{{ term.name }}.m{{ term.model }}[{{ parameter }}]
{% endfor %}
{% endfor %}
let {{ side.name }}_side_gm = 0{% for instance in gm %} + abs(@m.x{{ side.name }}.{{ instance }}.m{{ pfet }}[gm]){% endfor +%}
{% endif %}
{% endfor %}
let bias_pbias = v(pbias)
let bias_vhigh = v(vhigh)
let bias_vlow = v(vlow)
{% if transient %}

* Sweep the input in DC for the offset, counting each output's trips
dc vsweep {{ "%g"|format(sweep.start) }} {{ "%g"|format(sweep.stop) }} {{ "%g"|format(sweep.step) }}
let last = length(v(sweep)) - 1
{% for side in sides %}
let {{ side.name }}_above = v(out_{{ side.name }}) ge {{ "%g"|format(level) }}
let {{ side.name }}_trips = mean(abs({{ side.name }}_above[1,last] - {{ side.name }}_above[0,last - 1])) * last
meas dc {{ side.name }}_trip when v(out_{{ side.name }})={{ "%g"|format(level) }} cross=1
{% endfor %}

* Ramp down, up through both thresholds and back down
tran {{ "%g"|format(step / 2) }} {{ "%.6g"|format(times.stop) }} 0 {{ "%g"|format(step) }}
meas tran ramp_rise when v(sweep)=0 rise=1 from={{ "%.6g"|format(times.down) }}
meas tran ramp_fall when v(sweep)=0 fall=1 from={{ "%.6g"|format(times.down) }}
let finish = time[length(time) - 1]
let rise_window = ramp_fall - ramp_rise
let fall_window = finish - ramp_fall

* Time each output from the ramp's crossing, with the ramp's next crossing as its window
{% for side in sides %}
meas tran {{ side.name }}_decided when v(out_{{ side.name }})={{ "%g"|format(level) }} rise=1 from=$&ramp_{{ side.decides }}
meas tran {{ side.name }}_released when v(out_{{ side.name }})={{ "%g"|format(level) }} fall=1 from=$&ramp_{{ side.releases }}
let {{ side.name }}_decision = {{ side.name }}_decided - ramp_{{ side.decides }}
let {{ side.name }}_decision_window = {{ side.decides }}_window
let {{ side.name }}_release = {{ side.name }}_released - ramp_{{ side.releases }}
let {{ side.name }}_release_window = {{ side.releases }}_window
meas tran {{ side.name }}_supply avg i(vsupply_{{ side.name }}) from={{ "%.6g"|format(times.down) }} to={{ "%.6g"|format(times.end) }}
{% endfor %}
let start_pbias = v(pbias)[0]
let start_vhigh = v(vhigh)[0]
let start_vlow = v(vlow)[0]
{% endif %}

* Print one point for each comparator
* Each figure is read from the plot of its analysis by name (op1, dc1, tran1), where let and meas left it.
* The bias figures are named apart from their nodes, which the rails listing prints as name = value too.
{% for side in sides %}
echo point = {{ loop.index }}
echo bias_pbias = $&op1.bias_pbias
echo bias_vhigh = $&op1.bias_vhigh
echo bias_vlow = $&op1.bias_vlow
echo tail = $&op1.{{ side.name }}_tail
echo tail_node = $&op1.{{ side.name }}_tail_node
echo mirror = $&op1.{{ side.name }}_mirror
echo input = $&op1.{{ side.name }}_input
{% for device in devices %}
echo vds_{{ device.name }} = $&op1.{{ side.name }}_vds_{{ device.name }}
echo vdsat_{{ device.name }} = $&op1.{{ side.name }}_vdsat_{{ device.name }}
{% endfor %}
{% if transient %}
{% for term in terms %}
{% for parameter in term.parameters %}
echo load_{{ term.number }}_{{ parameter }} = $&op1.{{ side.name }}_load_{{ term.number }}_{{ parameter }}
{% endfor %}
{% endfor %}
echo side_gm = $&op1.{{ side.name }}_side_gm
echo trips = $&dc1.{{ side.name }}_trips
echo trip = $&dc1.{{ side.name }}_trip
echo decision = $&tran1.{{ side.name }}_decision
echo decision_window = $&tran1.{{ side.name }}_decision_window
echo release = $&tran1.{{ side.name }}_release
echo release_window = $&tran1.{{ side.name }}_release_window
echo supply = $&tran1.{{ side.name }}_supply
echo start_pbias = $&tran1.start_pbias
echo start_vhigh = $&tran1.start_vhigh
echo start_vlow = $&tran1.start_vlow
{% endif %}
{% endfor %}
.endc
.end
