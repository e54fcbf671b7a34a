* StrongARM latch comparator with output inverters
* Written by surpa.blocks.strongarm from {{ design_file }}; do not edit.
.subckt {{ name }} inp inn clk outp outn vdd vss
* tail
{% for finger in range(tail.fingers) %}
XM7_{{ finger }} tail clk vss vss {{ nfet }} w={{ tail.w_um }}{{ um }} l={{ tail.l_um }}{{ um }}
{% endfor %}
* input pair, one instance a finger, dummies tied off
{% for finger in range(input.fingers) %}
XM1_{{ finger }} p inp tail vss {{ nfet }} w={{ input.w_um }}{{ um }} l={{ input.l_um }}{{ um }}
XM2_{{ finger }} q inn tail vss {{ nfet }} w={{ input.w_um }}{{ um }} l={{ input.l_um }}{{ um }}
{% endfor %}
{% for finger in range(2 * input.dummies) %}
XD12_{{ finger }} tail vss tail vss {{ nfet }} w={{ input.w_um }}{{ um }} l={{ input.l_um }}{{ um }}
{% endfor %}
* nMOS latch pair
{% for finger in range(latch_n.fingers) %}
XM3_{{ finger }} xp xq p vss {{ nfet }} w={{ latch_n.w_um }}{{ um }} l={{ latch_n.l_um }}{{ um }}
XM4_{{ finger }} xq xp q vss {{ nfet }} w={{ latch_n.w_um }}{{ um }} l={{ latch_n.l_um }}{{ um }}
{% endfor %}
* pMOS latch pair
{% for finger in range(latch_p.fingers) %}
XM5_{{ finger }} xp xq vdd vdd {{ pfet }} w={{ latch_p.w_um }}{{ um }} l={{ latch_p.l_um }}{{ um }}
XM6_{{ finger }} xq xp vdd vdd {{ pfet }} w={{ latch_p.w_um }}{{ um }} l={{ latch_p.l_um }}{{ um }}
{% endfor %}
* reset switches
{% for finger in range(reset.fingers) %}
XS1_{{ finger }} p clk vdd vdd {{ pfet }} w={{ reset.w_um }}{{ um }} l={{ reset.l_um }}{{ um }}
XS2_{{ finger }} q clk vdd vdd {{ pfet }} w={{ reset.w_um }}{{ um }} l={{ reset.l_um }}{{ um }}
XS3_{{ finger }} xp clk vdd vdd {{ pfet }} w={{ reset.w_um }}{{ um }} l={{ reset.l_um }}{{ um }}
XS4_{{ finger }} xq clk vdd vdd {{ pfet }} w={{ reset.w_um }}{{ um }} l={{ reset.l_um }}{{ um }}
{% endfor %}
* output inverters
{% for finger in range(inverter_n.fingers) %}
XMI1_{{ finger }} outp xp vss vss {{ nfet }} w={{ inverter_n.w_um }}{{ um }} l={{ inverter_n.l_um }}{{ um }}
XMI2_{{ finger }} outn xq vss vss {{ nfet }} w={{ inverter_n.w_um }}{{ um }} l={{ inverter_n.l_um }}{{ um }}
{% endfor %}
{% for finger in range(inverter_p.fingers) %}
XMI3_{{ finger }} outp xp vdd vdd {{ pfet }} w={{ inverter_p.w_um }}{{ um }} l={{ inverter_p.l_um }}{{ um }}
XMI4_{{ finger }} outn xq vdd vdd {{ pfet }} w={{ inverter_p.w_um }}{{ um }} l={{ inverter_p.l_um }}{{ um }}
{% endfor %}
.ends {{ name }}
