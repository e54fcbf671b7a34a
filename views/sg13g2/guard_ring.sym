v {xschem version=3.4.7 file_version=1.2
* Written by python -m surpa.views.symbol --kit sg13g2 --out views/sg13g2; do not edit.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* guard_ring is defined in build/sg13g2/spice/guard_ring.spice"
}
V {}
S {}
E {}
L 4 -20 60 -20 40 {}
L 4 100 0 80 0 {}
L 4 -100 0 -80 0 {}
L 4 20 60 20 40 {}
B 5 -22.5 57.5 -17.5 62.5 {name=ring dir=inout sim_pinnumber=1}
B 5 97.5 -2.5 102.5 2.5 {name=d dir=out sim_pinnumber=2}
B 5 -102.5 -2.5 -97.5 2.5 {name=g dir=in sim_pinnumber=3}
B 5 17.5 57.5 22.5 62.5 {name=s dir=inout sim_pinnumber=4}
P 4 5 -80 -20 80 -20 80 40 -80 40 -80 -20 {}
T {@symname} 0 10 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} -80 -35 0 0 0.2 0.2 {}
T {ring} -20 25 0 0 0.2 0.2 {hcenter=true}
T {d} 75 0 0 1 0.2 0.2 {vcenter=true}
T {g} -75 0 0 0 0.2 0.2 {vcenter=true}
T {s} 20 25 0 0 0.2 0.2 {hcenter=true}
