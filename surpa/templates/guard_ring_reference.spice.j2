* Guard ring around one nMOS, whose body the ring ties
* Written by surpa.primitives.ring; do not edit.
.subckt {{ name }} ring d g s
XM d g s ring {{ model }} w={{ w_um }}{{ um }} l={{ l_um }}{{ um }}
.ends {{ name }}
