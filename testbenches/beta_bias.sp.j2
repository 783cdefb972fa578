* beta_bias cell test at {{ corner.name }}, live and held dead
{{ library }}
.include {{ netlist }}
.temp {{ corner.temp }}
.option gmin=1e-15
.param held=0
vdd vdd 0 {{ corner.vdd }}
xbias vdd 0 pbias nbias vhigh vlow beta_bias

* Holds of the zero-current state
* A hold conducts held x {{ hold_siemens }} S, so it stamps nothing into the live point, where held is 0.
vpbias vdd pbias_held 0
gpbias pbias_held pbias pbias_held pbias {held * {{ hold_siemens }}}
vnbias nbias nbias_held 0
gnbias nbias_held 0 nbias_held 0 {held * {{ hold_siemens }}}

* Start each point from its own state, the live guesses or the held lines with the bias off. Started from the
* live guesses, the held point stopped 4e-4 off the drive that ideal holds give at tt, inside reltol but not on it.
.nodeset{% for node, live, dead in guesses %} v({{ node }})={{ "{" }}{{ "%.3f" | format(live) }} * (1 - held) + {{ "%.3f" | format(dead) }} * held{{ "}" }}{% endfor %}


{% macro figures(number) %}
echo point = {{ number }}
let ib = ({% for diode in diodes %}{{ " + " if not loop.first }}abs({{ diode }}){% endfor %}) * 1e9
echo ib_na = $&ib
let injected = {{ injector }} * 1e9
echo injector_na = $&injected
let node = v(xbias.x)
echo x = $&node
let top = v(vhigh)
echo vhigh = $&top
let bottom = v(vlow)
echo vlow = $&bottom
let supply = -i(vdd) * 1e6
echo idd_ua = $&supply
let pulled = i(vpbias) * 1e9
echo pbias_na = $&pulled
let pushed = i(vnbias) * 1e9
echo nbias_na = $&pushed
{% endmacro %}
.control
set num_threads=1

* Live point, with every node listed for the rails check
op
echo {{ nodes_begin }}
print all
echo {{ nodes_end }}
{{ figures(1) }}
* Bias lines held at the zero-current state
alterparam held=1
reset
op
{{ figures(2) }}
.endc
.end
