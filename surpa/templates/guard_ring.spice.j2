* Guard ring, a closed ring of tap with no device
* Written by surpa.primitives.ring; do not edit.
.subckt {{ name }} ring
.ends {{ name }}
