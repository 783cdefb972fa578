* relax_osc with ramp held, {{ corner.name }}, {{ title }}
{{ library }}
.include {{ netlist }}
{% for copy in copies %}
{{ copy }}
{% endfor %}
.temp {{ corner.temp }}
.option gmin=1e-15 itl1={{ operating_point_iterations }} itl2={{ sweep_iterations }}
vdd vdd 0 {{ corner.vdd }}
xheld {{ ports | join(" ") }} {{ cell }}

* Hold ramp, so i(vramp) is the current the block drives into C_T
vramp ramp 0 {{ start }}
{{ nodeset }}
.control
set num_threads=1
set filetype=ascii
{% if segments %}
set wr_vecnames
set wr_singlescale
{% for segment in segments %}
dc vramp {{ start }} {{ segment.stop }} {{ segment.step }}
write {{ segment.name }}.raw
wrdata {{ segment.name }}.txt {{ vectors | join(" ") }}
{% endfor %}
{% else %}
op
write {{ raw }}.raw
{% for node in nodes %}
echo v({{ node }}) = $&v({{ node }})
{% endfor %}
{% endif %}
.endc
.end
