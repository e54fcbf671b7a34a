* Transmission gate, nMOS and pMOS in parallel from a to b
* Written by surpa.primitives.tgate; do not edit.
.subckt {{ name }} a b en enb vdd vss
{% for finger in range(fingers) %}
XN_{{ finger }} a en b vss {{ nfet }} w={{ wn_um }}{{ um }} l={{ l_um }}{{ um }}
XP_{{ finger }} a enb b vdd {{ pfet }} w={{ wp_um }}{{ um }} l={{ l_um }}{{ um }}
{% endfor %}
.ends {{ name }}
