* Resistor array, series string of units with a tap at every joint and dummies at both ends
* Written by surpa.primitives.resarray; do not edit.
.subckt {{ name }}{% for tap in range(units + 1) %} t{{ tap }}{% endfor %} b
{% for unit in range(units) %}
XR_{{ unit }} t{{ unit }} t{{ unit + 1 }} b {{ model }}{% if w_um is not none %} w={{ w_um }}{{ um }}{% endif %} l={{ l_um }}{{ um }}
{% endfor %}
{% for dummy in range(2 * dummies) %}
XD_{{ dummy }} b b b {{ model }}{% if w_um is not none %} w={{ w_um }}{{ um }}{% endif %} l={{ l_um }}{{ um }}
{% endfor %}
.ends {{ name }}
