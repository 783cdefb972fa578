* latch loop of {{ cell }} broken at q, {{ corner.name }}
{{ library }}
.include {{ netlist }}
{% for copy in copies %}
{{ copy }}
{% endfor %}
.temp {{ corner.temp }}
.option gmin=1e-15 itl1={{ operating_point_iterations }} itl2={{ sweep_iterations }}
vdd vdd 0 {{ corner.vdd }}
vsweep sweep 0 0

* Drive the broken gates of the open loop from the swept source
{{ instances.open }}

* Hold q of the closed pair and of the load copy at the swept source, each through its own ammeter
vclosed sweep q_closed 0
{{ instances.closed }}
vload sweep q_load 0
{{ instances.load }}
.control
set num_threads=1
set filetype=ascii
set wr_vecnames
set wr_singlescale
{% for sweep in sweeps %}
dc vsweep {{ sweep.start }} {{ sweep.stop }} {{ sweep.step }}
write {{ sweep.name }}.raw
wrdata {{ sweep.name }}.txt {{ vectors | join(" ") }}
{% endfor %}
.endc
.end
