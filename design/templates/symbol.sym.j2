v {xschem version=3.4.7 file_version=1.2
* {{ notice }}
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -{{ width }} -{{ top }} {{ width }} -{{ top }} {}
L 4 -{{ width }} {{ bottom }} {{ width }} {{ bottom }} {}
L 4 -{{ width }} -{{ top }} -{{ width }} {{ bottom }} {}
L 4 {{ width }} -{{ top }} {{ width }} {{ bottom }} {}
T {@symname} -{{ width - 10 }} -{{ top + 30 }} 0 0 0.3 0.3 {}
T {@name} -{{ width - 10 }} {{ bottom + 10 }} 0 0 0.3 0.3 {}
{% for pin in pins %}
{% if pin.side == "left" %}
L 7 -{{ width + 20 }} {{ pin.y }} -{{ width }} {{ pin.y }} {}
B 5 -{{ width + 22.5 }} {{ pin.y - 2.5 }} -{{ width + 17.5 }} {{ pin.y + 2.5 }} {name={{ pin.name }} dir={{ pin.dir }}}
T {{ '{' }}{{ pin.name }}{{ '}' }} -{{ width - 5 }} {{ pin.y - 6 }} 0 0 0.2 0.2 {}
{% else %}
L 7 {{ width }} {{ pin.y }} {{ width + 20 }} {{ pin.y }} {}
B 5 {{ width + 17.5 }} {{ pin.y - 2.5 }} {{ width + 22.5 }} {{ pin.y + 2.5 }} {name={{ pin.name }} dir={{ pin.dir }}}
T {{ '{' }}{{ pin.name }}{{ '}' }} {{ width - 5 }} {{ pin.y - 6 }} 0 1 0.2 0.2 {}
{% endif %}
{% endfor %}
