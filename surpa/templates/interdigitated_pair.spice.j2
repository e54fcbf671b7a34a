* Interdigitated pair, single row ABAB with dummies
* Written by surpa.primitives.pair; do not edit.
.subckt {{ name }} da db ga gb s b
{% for finger in range(fingers) %}
XA_{{ finger }} da ga s b {{ model }} w={{ w_um }}{{ um }} l={{ l_um }}{{ um }}
XB_{{ finger }} db gb s b {{ model }} w={{ w_um }}{{ um }} l={{ l_um }}{{ um }}
{% endfor %}
{% for finger in range(2 * dummies) %}
XD_{{ finger }} s b s b {{ model }} w={{ w_um }}{{ um }} l={{ l_um }}{{ um }}
{% endfor %}
.ends {{ name }}
