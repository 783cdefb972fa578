v {xschem version=3.4.7 file_version=1.2
* {{ notice }}
}
G {}
K {}
V {}
S {}
E {}
{% import "symbols.sch.j2" as draw %}
T {timing_ramp: {{ notice }}} -500 -400 0 0 0.4 0.4 {}
T {Source, copies of the pbias diode} -60 -200 0 0 0.5 0.5 {}
T {Steering pair} -60 200 0 0 0.5 0.5 {}
T {Sink, copies of the nbias diode} -60 500 0 0 0.5 0.5 {}
T {C_T} 1940 -200 0 0 0.5 0.5 {}
{# Place the ports first, because xschem lists the .subckt pins in file order #}
C {iopin.sym} -500 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 80 0 0 {name=p3 lab=pbias}
C {ipin.sym} -500 120 0 0 {name=p4 lab=nbias}
C {ipin.sym} -500 160 0 0 {name=p5 lab=qb}
C {iopin.sym} -500 200 0 0 {name=p6 lab=ramp}
{# Source units on up, always on #}
{% for index in range(1, source.count + 1) %}
{{ draw.mos("pfet_g5v0d10v5", "MPS" ~ index, 300 * (index - 1), 0, source.w, source.l, gate="pbias", body="VDD", top="VDD", bottom="up") -}}
{% endfor %}
{# Pass device onto ramp while qb is low, replica into the dump while the switch is on. Both bodies are on
   VDD, because ramp rises above up near vhigh and would forward-bias a drain in a well on up. #}
{{ draw.mos("pfet_g5v0d10v5", "MPP", 0, 300, steer.w, steer.l, gate="qb", body="VDD", top="up", bottom="ramp") -}}
{{ draw.mos("pfet_g5v0d10v5", "MPR", 300, 300, steer.w, steer.l, gate="VSS", body="VDD", top="up", bottom="dump") -}}
{{ draw.mos("nfet_g5v0d10v5", "MND", 600, 300, dump.w, dump.l, gate="qb", body="VSS", top="dump", bottom="VSS") -}}
{# Sink units on ramp, never switched #}
{% for index in range(1, sink.count + 1) %}
{{ draw.mos("nfet_g5v0d10v5", "MNK" ~ index, 300 * (index - 1), 600, sink.w, sink.l, gate="nbias", body="VSS", top="ramp", bottom="VSS") -}}
{% endfor %}
{{ draw.capacitor("CT", 2000, 0, cap.w, cap.l, "ramp", "VSS") -}}
