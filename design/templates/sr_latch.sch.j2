v {xschem version=3.4.7 file_version=1.2
* {{ notice }}
}
G {}
K {}
V {}
S {}
E {}
{% import "symbols.sch.j2" as draw %}
T {sr_latch: {{ notice }}} -500 -400 0 0 0.4 0.4 {}
T {NOR2 to q} -60 -200 0 0 0.5 0.5 {}
T {NOR2 to qb} 640 -200 0 0 0.5 0.5 {}
T {Clock buffer} 1340 -200 0 0 0.5 0.5 {}
{# Place the ports first, because xschem lists the .subckt pins in file order #}
C {iopin.sym} -500 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 80 0 0 {name=p3 lab=set}
C {ipin.sym} -500 120 0 0 {name=p4 lab=reset}
C {opin.sym} -500 160 0 0 {name=p5 lab=q}
C {opin.sym} -500 200 0 0 {name=p6 lab=qb}
C {opin.sym} -500 240 0 0 {name=p7 lab=CLK}
{# Cross-coupled NOR2 gates, the latch input on the outer pull-up #}
{% for out, input, back, middle, x in (("q", "reset", "qb", "nq", 0), ("qb", "set", "q", "nb", 700)) %}
{% set tag = "Q" if out == "q" else "B" %}
{{ draw.mos("pfet_g5v0d10v5", "MP" ~ tag ~ "A", x, 0, nor_p.w, nor_p.l, gate=input, body="VDD", top="VDD", bottom=middle) -}}
{{ draw.mos("pfet_g5v0d10v5", "MP" ~ tag ~ "B", x, 200, nor_p.w, nor_p.l, gate=back, body="VDD", top=middle, bottom=out) -}}
{{ draw.mos("nfet_g5v0d10v5", "MN" ~ tag ~ "A", x, 400, nor_n.w, nor_n.l, gate=input, body="VSS", top=out, bottom="VSS") -}}
{{ draw.mos("nfet_g5v0d10v5", "MN" ~ tag ~ "B", x + 300, 400, nor_n.w, nor_n.l, gate=back, body="VSS", top=out, bottom="VSS") -}}
{% endfor %}
{# Two inverters from q to CLK #}
{% for stage, input, output, x in ((buffer_first, "q", "clkb", 1400), (buffer_second, "clkb", "CLK", 1700)) %}
{{ draw.mos("pfet_g5v0d10v5", "MPC" ~ loop.index, x, 0, stage.wp, stage.l, gate=input, body="VDD", top="VDD", bottom=output) -}}
{{ draw.mos("nfet_g5v0d10v5", "MNC" ~ loop.index, x, 300, stage.wn, stage.l, gate=input, body="VSS", top=output, bottom="VSS") -}}
{% endfor %}
