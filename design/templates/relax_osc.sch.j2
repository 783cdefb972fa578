v {xschem version=3.4.7 file_version=1.2
* {{ notice }}
}
G {}
K {}
V {}
S {}
E {}
{% import "symbols.sch.j2" as draw %}
T {relax_osc: {{ notice }}} -500 -400 0 0 0.4 0.4 {}
{# Place the ports first, because xschem lists the .subckt pins in file order #}
C {iopin.sym} -500 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 40 0 0 {name=p2 lab=VSS}
C {opin.sym} -500 80 0 0 {name=p3 lab=CLK}
{# Bias and thresholds #}
{{ draw.instance("beta_bias", "xbias", 0, 0, cells.beta_bias,
   {"VDD": "VDD", "VSS": "VSS", "pbias": "pbias", "nbias": "nbias", "vhigh": "vhigh", "vlow": "vlow"}) -}}
{# Ramp #}
{{ draw.instance("timing_ramp", "xramp", 0, 400, cells.timing_ramp,
   {"VDD": "VDD", "VSS": "VSS", "pbias": "pbias", "nbias": "nbias", "qb": "qb", "ramp": "ramp"}) -}}
{# Comparators: reset when ramp rises past vhigh, set when it falls past vlow #}
{{ draw.instance("comparator", "xupper", 600, 0, cells.comparator,
   {"VDD": "VDD", "VSS": "VSS", "pbias": "pbias", "inp": "ramp", "inn": "vhigh", "out": "reset"}) -}}
{{ draw.instance("comparator", "xlower", 600, 400, cells.comparator,
   {"VDD": "VDD", "VSS": "VSS", "pbias": "pbias", "inp": "vlow", "inn": "ramp", "out": "set"}) -}}
{# Latch and clock buffer #}
{{ draw.instance("sr_latch", "xlatch", 1200, 0, cells.sr_latch,
   {"VDD": "VDD", "VSS": "VSS", "set": "set", "reset": "reset", "q": "q", "qb": "qb", "CLK": "CLK"}) -}}
