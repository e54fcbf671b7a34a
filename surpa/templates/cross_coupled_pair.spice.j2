* Cross-coupled pair
* Written by surpa.primitives.cross; do not edit.
.subckt {{ name }} da db {{ "sa sb" if split else "s" }} b
{% for finger in range(fingers) %}
XA_{{ finger }} da db {{ "sa" if split else "s" }} b {{ model }} w={{ w_um }}{{ um }} l={{ l_um }}{{ um }}
XB_{{ finger }} db da {{ "sb" if split else "s" }} b {{ model }} w={{ w_um }}{{ um }} l={{ l_um }}{{ um }}
{% endfor %}
.ends {{ name }}
