* Four-step differential attenuator, resistor ladders tapped by transmission-gate mux trees
* Written by surpa.blocks.attenuator from {{ design_file }}; do not edit.
{% macro switch(label, a, b, en, enb) %}
{% for finger in range(gate.fingers) %}
XN{{ label }}_{{ finger }} {{ a }} {{ en }} {{ b }} vss {{ nfet }} w={{ gate.wn_um }}{{ um }} l={{ gate.l_um }}{{ um }}
XP{{ label }}_{{ finger }} {{ a }} {{ enb }} {{ b }} vdd {{ pfet }} w={{ gate.wp_um }}{{ um }} l={{ gate.l_um }}{{ um }}
{% endfor %}
{% endmacro %}
.subckt {{ name }} inp inn outp outn vcm s0 s1 vdd vss
* step inverters
{% for signal in ("s0", "s1") %}
XIN_{{ signal }} {{ signal }}b {{ signal }} vss vss {{ nfet }} w={{ inverter_n.w_um }}{{ um }} l={{ inverter_n.l_um }}{{ um }}
XIP_{{ signal }} {{ signal }}b {{ signal }} vdd vdd {{ pfet }} w={{ inverter_p.w_um }}{{ um }} l={{ inverter_p.l_um }}{{ um }}
{% endfor %}
{% for side, input, output in (("p", "inp", "outp"), ("n", "inn", "outn")) %}
* ladder {{ side }}, t8 at {{ input }} and t0 at vcm, dummies tied off
{% for unit in range(units) %}
XR{{ side }}_{{ unit }} {{ "vcm" if unit == 0 else side ~ "t" ~ unit }} {{ input if unit + 1 == units else side ~ "t" ~ (unit + 1) }} vss {{ model }}{% if resistor.w_um is not none %} w={{ resistor.w_um }}{{ um }}{% endif %} l={{ resistor.l_um }}{{ um }}
{% endfor %}
{% for dummy in range(2 * dummies) %}
XD{{ side }}_{{ dummy }} vss vss vss {{ model }}{% if resistor.w_um is not none %} w={{ resistor.w_um }}{{ um }}{% endif %} l={{ resistor.l_um }}{{ um }}
{% endfor %}
* mux {{ side }}: s0 picks t8 or t4 and t2 or t1, s1 picks between them
{{ switch(side ~ "A", input, side ~ "hi", "s0b", "s0") -}}
{{ switch(side ~ "B", side ~ "t4", side ~ "hi", "s0", "s0b") -}}
{{ switch(side ~ "C", side ~ "t2", side ~ "lo", "s0b", "s0") -}}
{{ switch(side ~ "D", side ~ "t1", side ~ "lo", "s0", "s0b") -}}
{{ switch(side ~ "E", side ~ "hi", output, "s1b", "s1") -}}
{{ switch(side ~ "F", side ~ "lo", output, "s1", "s1b") -}}
{% endfor %}
.ends {{ name }}
