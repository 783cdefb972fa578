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
dc vsweep 0 {{ "%g" % corner.vdd }} {{ "%g" % coarse_step }}
write {{ coarse }}.raw
wrdata {{ coarse }}.txt {{ vectors | join(" ") }}

* Find the open loop's balance points, the crossings of q = broken more than the band from both rails
let difference = v(q_open) - v(sweep)
let last = length(difference) - 1
let below = difference[0, last - 1]
let above = difference[1, last]
let place = v(sweep)[0, last - 1]
let step = v(sweep)[1, last] - place
let rise = below - above
let inner = (below * above lt 0) * (rise * ((place - {{ "%g" % band }}) * rise + below * step) gt 0)
let inner = inner * (rise * (({{ "%g" % corner.vdd }} - {{ "%g" % band }} - place) * rise - below * step) gt 0)
let balances = mean(inner) * length(inner)
let index = vecmax(inner * vector(length(inner)))

* Sweep around exactly one balance point, a coarse step beyond its two samples and within the rails. The bounds
* pass through six digits, which hold the coarse grid exactly.
if abs(balances - 1) lt 0.5
let fine_start = place[index] - {{ "%g" % margin }}
let fine_stop = place[index] + step[index] + {{ "%g" % margin }}
if fine_start lt 0
let fine_start = 0
end
if fine_stop gt {{ "%g" % corner.vdd }}
let fine_stop = {{ "%g" % corner.vdd }}
end
set fine_start = "$&fine_start"
set fine_stop = "$&fine_stop"
{% for sweep in fine %}
dc vsweep $fine_start $fine_stop {{ "%g" % sweep.step }}
write {{ sweep.name }}.raw
wrdata {{ sweep.name }}.txt {{ vectors | join(" ") }}
{% endfor %}
end
.endc
.end
