* bias loop of {{ cell }} broken at nbias, {{ corner.name }}
{{ library }}
.include {{ netlist }}
{% for copy in copies %}
{{ copy }}
{% endfor %}
.temp {{ corner.temp }}
.option gmin=1e-15 itl1={{ operating_point_iterations }} itl2={{ sweep_iterations }}
vdd vdd 0 {{ corner.vdd }}
vcontrol control 0 0
{% for side in sides %}
x{{ side }} {{ nets[side] }} mirror_{{ side }} replica_{{ side }} {{ cell }}_{{ side }}_branch
b{{ side }} 0 feed_{{ side }} i=pow(10, v(control) / {{ per_decade }} - {{ decades_below }})
vin_{{ side }} feed_{{ side }} nbias_{{ side }} 0
vout_{{ side }} mirror_{{ side }} replica_{{ side }} 0
{% endfor %}
{{ nodeset }}
.control
set num_threads=1
set filetype=ascii
set wr_vecnames
set wr_singlescale
dc vcontrol 0 {{ stop }} {{ step }}
write {{ sweep }}.raw
wrdata {{ sweep }}.txt {{ vectors | join(" ") }}
.endc
.end
