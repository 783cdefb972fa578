v {xschem version=3.4.7 file_version=1.2
* {{ notice }}
}
G {}
K {}
V {}
S {}
E {}
{% import "symbols.sch.j2" as draw %}
T {comparator: {{ notice }}} -500 -400 0 0 0.4 0.4 {}
T {Tail} -60 -200 0 0 0.5 0.5 {}
T {Input pair, ABBA with dummies} -60 100 0 0 0.5 0.5 {}
T {Mirror load, ABBA with dummies} -60 400 0 0 0.5 0.5 {}
T {Second stage and inverter} 2040 -200 0 0 0.5 0.5 {}
{# Place the ports first, because xschem lists the .subckt pins in file order #}
C {iopin.sym} -500 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 80 0 0 {name=p3 lab=pbias}
C {ipin.sym} -500 120 0 0 {name=p4 lab=inp}
C {ipin.sym} -500 160 0 0 {name=p5 lab=inn}
C {opin.sym} -500 200 0 0 {name=p6 lab=out}
{# Tail units, copies of the pbias diode #}
{% for index in range(1, tail.count + 1) %}
{{ draw.mos("pfet_g5v0d10v5", "MT" ~ index, 300 * (index - 1), 0, tail.w, tail.l, gate="pbias", body="VDD", top="VDD", bottom="tail") -}}
{% endfor %}
{# Input pair in the order dummy, A, B, B, A, dummy, with the bulk on the tail #}
{% set pair_row = ["dummy"] + (["a", "b"] * pair.count)[:pair.count] + (["b", "a"] * pair.count)[:pair.count] + ["dummy"] %}
{% set counts = namespace(a=0, b=0, dummy=0) %}
{% for side in pair_row %}
{% set x = 300 * loop.index0 %}
{% if side == "a" %}
{% set counts.a = counts.a + 1 %}
{{ draw.mos("pfet_g5v0d10v5", "MPA" ~ counts.a, x, 300, pair.w, pair.l, gate="inp", body="tail", top="tail", bottom="mirror") -}}
{% elif side == "b" %}
{% set counts.b = counts.b + 1 %}
{{ draw.mos("pfet_g5v0d10v5", "MPB" ~ counts.b, x, 300, pair.w, pair.l, gate="inn", body="tail", top="tail", bottom="first") -}}
{% else %}
{% set counts.dummy = counts.dummy + 1 %}
{{ draw.mos("pfet_g5v0d10v5", "MPD" ~ counts.dummy, x, 300, pair.w, pair.l, gate="tail", body="tail", top="tail", bottom="tail") -}}
{% endif %}
{% endfor %}
{# Mirror load in the same order, diode side under the inp side #}
{% set counts = namespace(a=0, b=0, dummy=0) %}
{% for side in pair_row %}
{% set x = 300 * loop.index0 %}
{% if side == "a" %}
{% set counts.a = counts.a + 1 %}
{{ draw.mos("nfet_g5v0d10v5", "MNA" ~ counts.a, x, 600, load.w, load.l, gate="mirror", body="VSS", top="mirror", bottom="VSS") -}}
{% elif side == "b" %}
{% set counts.b = counts.b + 1 %}
{{ draw.mos("nfet_g5v0d10v5", "MNB" ~ counts.b, x, 600, load.w, load.l, gate="mirror", body="VSS", top="first", bottom="VSS") -}}
{% else %}
{% set counts.dummy = counts.dummy + 1 %}
{{ draw.mos("nfet_g5v0d10v5", "MND" ~ counts.dummy, x, 600, load.w, load.l, gate="VSS", body="VSS", top="VSS", bottom="VSS") -}}
{% endif %}
{% endfor %}
{# Second stage: a small NMOS against copies of the pbias diode that carry one load unit's current #}
{% for index in range(1, second_source.count + 1) %}
{{ draw.mos("pfet_g5v0d10v5", "MPS" ~ index, 2100 + 300 * (index - 1), 0, second_source.w, second_source.l, gate="pbias", body="VDD", top="VDD", bottom="second") -}}
{% endfor %}
{{ draw.mos("nfet_g5v0d10v5", "MNS", 2100, 300, second.w, second.l, gate="first", body="VSS", top="second", bottom="VSS") -}}
{# Long-channel output inverter #}
{{ draw.mos("pfet_g5v0d10v5", "MPI", 2700, 0, inverter.wp, inverter.l, gate="second", body="VDD", top="VDD", bottom="out") -}}
{{ draw.mos("nfet_g5v0d10v5", "MNI", 2700, 300, inverter.wn, inverter.l, gate="second", body="VSS", top="out", bottom="VSS") -}}
