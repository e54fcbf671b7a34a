* Current mirror, diode and output sides interleaved in one row with dummies
* Written by surpa.primitives.mirror; do not edit.
.subckt {{ name }} din dout s b
{% for finger in range(fingers) %}
XA_{{ finger }} din din s b {{ model }} w={{ w_um }}{{ um }} l={{ l_um }}{{ um }}
{% endfor %}
{% for finger in range(ratio * fingers) %}
XB_{{ finger }} dout din s b {{ model }} w={{ w_um }}{{ um }} l={{ l_um }}{{ um }}
{% endfor %}
{% for finger in range(2 * dummies) %}
XD_{{ finger }} s b s b {{ model }} w={{ w_um }}{{ um }} l={{ l_um }}{{ um }}
{% endfor %}
.ends {{ name }}
