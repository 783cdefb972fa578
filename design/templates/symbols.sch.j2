{# xschem drawing macros shared by the cell templates #}
{% set labels = namespace(count=0) %}
{% macro label(x, y, net, right=false) %}
{% set labels.count = labels.count + 1 %}
C {lab_pin.sym} {{ x }} {{ y }} 0 {{ 1 if right else 0 }} {name=l{{ labels.count }} lab={{ net }}}
{% endmacro %}
{# Put the left or top end first, as xschem does when it saves a wire #}
{% macro wire(x1, y1, x2, y2, net) %}
{% if [x1, y1] > [x2, y2] %}
N {{ x2 }} {{ y2 }} {{ x1 }} {{ y1 }} {lab={{ net }}}
{% else %}
N {{ x1 }} {{ y1 }} {{ x2 }} {{ y2 }} {lab={{ net }}}
{% endif %}
{% endmacro %}
{# Draw a MOS device and its pin stubs #}
{% macro mos(kind, name, x, y, w, l, gate, body, top, bottom, nf=none, mult=none) %}
C {sky130_fd_pr/{{ kind }}.sym} {{ x }} {{ y }} 0 0 {name={{ name }} L={{ l }} W={{ w }}{% if nf is not none %} nf={{ nf }}{% endif %}{% if mult is not none %} mult={{ mult }}{% endif %} model={{ kind }} spiceprefix=X}
{{ wire(x - 20, y, x - 60, y, gate) -}}
{{ label(x - 60, y, gate) -}}
{{ wire(x + 20, y, x + 60, y, body) -}}
{{ label(x + 60, y, body, right=true) -}}
{% if top is not none %}
{{ wire(x + 20, y - 30, x + 20, y - 60, top) -}}
{{ label(x + 20, y - 60, top, right=true) -}}
{% endif %}
{% if bottom is not none %}
{{ wire(x + 20, y + 30, x + 20, y + 60, bottom) -}}
{{ label(x + 20, y + 60, bottom, right=true) -}}
{% endif %}
{% endmacro %}
{# Mirror the resistor symbol so that its first netlist pin (M) is on top and
   the segments read from top to bottom in the netlist. #}
{% macro resistor_chain(name, node, count, model, l, top, bottom, x, y) %}
{% for index in range(1, count + 1) %}
{% set ypos = y + 100 * (index - 1) %}
C {sky130_fd_pr/{{ model }}.sym} {{ x }} {{ ypos }} 2 1 {name={{ name }}{{ index }} L={{ l }} model={{ model }} spiceprefix=X}
{{ wire(x - 20, ypos, x - 60, ypos, "VSS") -}}
{{ label(x - 60, ypos, "VSS") -}}
{% if index == 1 %}
{{ wire(x, ypos - 30, x, ypos - 60, top) -}}
{{ label(x, ypos - 60, top) -}}
{% endif %}
{% if index < count %}
{{ wire(x, ypos + 30, x, ypos + 70, node ~ index) -}}
{{ label(x, ypos + 50, node ~ index) -}}
{% else %}
{{ wire(x, ypos + 30, x, ypos + 60, bottom) -}}
{{ label(x, ypos + 60, bottom) -}}
{% endif %}
{% endfor %}
{% endmacro %}
{# Draw a decap and its pin stubs #}
{% macro capacitor(name, x, y, w, l, top, bottom) %}
C {sky130_fd_pr/cap_mim_m3_1.sym} {{ x }} {{ y }} 0 0 {name={{ name }} model=cap_mim_m3_1 W={{ w }} L={{ l }} spiceprefix=X}
{{ wire(x, y - 30, x, y - 60, top) -}}
{{ label(x, y - 60, top, right=true) -}}
{{ wire(x, y + 30, x, y + 60, bottom) -}}
{{ label(x, y + 60, bottom, right=true) -}}
{% endmacro %}
{# Place a cell's symbol with a label on the end of each pin #}
{% macro instance(cell, name, x, y, pins, nets) %}
C {{ '{' }}{{ cell }}.sym{{ '}' }} {{ x }} {{ y }} 0 0 {name={{ name }}}
{% for pin in pins %}
{{ label(x + pin.point[0], y + pin.point[1], nets[pin.name], right=pin.side == "right") -}}
{% endfor %}
{% endmacro %}
