* relax_osc with ramp held, {{ corner.name }}, latch set and reset
{{ library }}
.include {{ netlist }}
{% for copy in copies %}
{{ copy }}
{% endfor %}
.temp {{ corner.temp }}
.option gmin=1e-15 itl1={{ operating_point_iterations }} itl2={{ sweep_iterations }}
vdd vdd 0 {{ corner.vdd }}
{% for held in blocks %}
{{ held.instance }} {{ held.ports | join(" ") }} {{ cell }}
{% endfor %}

* Hold both ramps from one source, each through its own 0 V source, so its current is what that block drives
* into C_T
vramp sweep 0 {{ start }}
{% for held in blocks %}
{{ held.hold }} {{ held.ramp }} sweep 0
{% endfor %}

* Start the bias from the guesses, and the latches in their states
{% for line in guesses %}
.param {{ line }}
{% endfor %}
{% for line in nodesets %}
.nodeset {{ line }}
{% endfor %}
.control
set num_threads=1
set filetype=ascii

* Find the bias with ramp at the start. reset rebuilds the circuit from the deck, so the bias nodesets take the
* altered parameters.
op
write {{ bias }}.raw
{% for node, parameter in bias_nodes %}
echo v({{ node }}) = $&v({{ node }})
alterparam {{ parameter }}=$&v({{ node }})
{% endfor %}
reset

* Sweep ramp out from the start
set wr_vecnames
set wr_singlescale
{% for segment in segments %}
dc vramp {{ start }} {{ segment.stop }} {{ segment.step }}
write {{ segment.name }}.raw
wrdata {{ segment.name }}.txt {{ vectors | join(" ") }}
{% endfor %}
.endc
.end
