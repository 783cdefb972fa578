* sr_latch testbench at {{ corner.name }}
{% import "sr_latch_measures.j2" as measure %}
{% set vdd = corner.vdd %}
{% set period, edge, pulse, set_at, reset_at = 10e-6, 20e-9, 0.75e-6, 1e-6, 6e-6 %}
{% set phase, sample = 1e-6, (0.6e-6, 0.95e-6) %}
{{ library }}
.include {{ bias }}
.include {{ ramp }}
.include {{ latch }}
.temp {{ "%g"|format(corner.temp) }}
.option gmin=1e-15

* Drive 0 pulses set and reset for the delays, and drive 1 steps them through the both-asserted phases. Each
* drive's sources are held off by a delay of 1 s in the other's run, so they add no breakpoints to it.
.param both = 0

* Place the latch on its own ammeter, timing_ramp on qb with ramp held at mid-swing, and 100 fF on CLK
vdd vdd 0 {{ "%g"|format(vdd) }}
vsupply vdd vdd_latch 0
{{ instances.bias }}
{{ instances.ramp }}
vramp ramp 0 0.7
{{ instances.latch }}
cload clk 0 1e-13

* Pulse set at 1 us and reset at 6 us of every 10 us period, 0.75 us between the half points of the edges
{% for node, at in (("set", set_at), ("reset", reset_at)) %}
v{{ node }}_pulse {{ node }}_pulse 0 pulse(0 {{ "%g"|format(vdd) }} {{ "{%.6g + both}"|format(at) }} {{ "%g"|format(edge) }} {{ "%g"|format(edge) }} {{ "%.6g"|format(pulse - edge) }} {{ "%g"|format(period) }})
{% endfor %}

* Step the inputs to the level of each phase at its start
{% for node, levels in schedule.items() %}
{% set state = namespace(level=0, words="0 0") %}
{% for level in levels %}
{% if level != state.level %}
{% set state.words = state.words ~ " %.6g %g %.6g %g"|format(loop.index * phase, state.level * vdd, loop.index * phase + edge, level * vdd) %}
{% set state.level = level %}
{% endif %}
{% endfor %}
v{{ node }}_wave {{ node }} {{ node }}_pulse pwl({{ state.words }}) td={1 - both}
{% endfor %}

* ngspice keeps to the maximum step through the latch's 1 ns edges, so the corners of this idle source, which
* are breakpoints, cut the step to 50 ps from 2 ns before to 40 ns after each input edge of the second period
{% set input_edges = [period + set_at, period + set_at + pulse - edge, period + reset_at, period + reset_at + pulse - edge] %}
vgrid grid 0 pwl(0 0{% for input_edge in input_edges %}{% for index in range(841) %} {{ "%.12g"|format(input_edge - 2e-9 + index * 50e-12) }} 0{% endfor %}{% endfor %})
rgrid grid 0 1meg

* Start the bias from its live levels and the latch reset
{{ nodeset }}

.control
set num_threads=1

* Delays and charge from the second of two periods
echo drive delay
echo point = 1
op
echo saturation nodes begin
print all
echo saturation nodes end
let delay_op_pbias = v(pbias)
echo op_pbias = $&delay_op_pbias
tran 50p 21u 0 5n
let delay_tran_pbias = v(pbias)[0]
echo tran_pbias = $&delay_tran_pbias
{% for key, source, source_rising, out, out_rising in delays %}
{{ measure.edge_delay(key, "v(" ~ source ~ ")", source_rising, "v(" ~ out ~ ")", out_rising, vdd, period) -}}
let {{ key }}_ns = {{ key }} * 1e9
echo {{ key }}_ns = $&{{ key }}_ns
{% endfor %}
{% for key, rising in (("clk_rise", true), ("clk_fall", false)) %}
{{ measure.transition(key, "v(clk)", vdd, rising, period) -}}
let {{ key }}_ns = {{ key }} * 1e9
echo {{ key }}_ns = $&{{ key }}_ns
{% endfor %}
{{ measure.supply("i(vsupply)", vdd, period, period, 1e-13, 98e3) -}}
{% for figure in ("charge_pc", "clk_load_pc", "cell_pc", "mean_na") %}
echo {{ figure }} = $&{{ figure }}
{% endfor %}

* Both-asserted phases of 1 us, each read from 0.6 to 0.95 us after its start
echo drive both
alterparam both=1
reset
save all {{ probes.values()|sum(start=[])|join(" ") }}
op
echo saturation nodes begin
print all
echo saturation nodes end
let both_op_pbias = v(pbias)
echo op_pbias = $&both_op_pbias
tran 50p {{ "%.6g"|format((schedule.set|length + 1) * phase) }} 0 5n
let both_tran_pbias = v(pbias)[0]
echo tran_pbias = $&both_tran_pbias
{% for role, vectors in probes.items() %}
let {{ role }}_current = {% for vector in vectors %}{{ " + " if not loop.first }}abs({{ vector }}){% endfor %}

{% endfor %}
let net_current = i(vramp)
{% for _ in schedule.set %}
{% set number = loop.index %}
{% set start, stop = number * phase + sample[0], number * phase + sample[1] %}
echo point = {{ number }}
{% for node in ("set", "reset", "q", "qb", "clk") %}
{{ measure.mean(node ~ "_" ~ number, "v(" ~ node ~ ")", start, stop) -}}
echo {{ node }} = $&{{ node }}_{{ number }}
{% endfor %}
{% for role in ("steer", "dump", "source", "sink", "net") %}
{{ measure.mean(role ~ "_" ~ number, role ~ "_current", start, stop) -}}
let {{ role }}_na_{{ number }} = {{ role }}_{{ number }} * 1e9
echo {{ role }}_na = $&{{ role }}_na_{{ number }}
{% endfor %}
{% endfor %}
.endc
.end
