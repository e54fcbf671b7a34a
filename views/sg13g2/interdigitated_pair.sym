v {xschem version=3.4.7 file_version=1.2
* Written by python -m surpa.views.symbol --kit sg13g2 --out views/sg13g2; do not edit.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* interdigitated_pair is defined in build/sg13g2/spice/interdigitated_pair.spice"
}
V {}
S {}
E {}
L 4 140 -20 120 -20 {}
L 4 140 0 120 0 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -20 60 -20 40 {}
L 4 20 60 20 40 {}
B 5 137.5 -22.5 142.5 -17.5 {name=da dir=out sim_pinnumber=1}
B 5 137.5 -2.5 142.5 2.5 {name=db dir=out sim_pinnumber=2}
B 5 -142.5 -22.5 -137.5 -17.5 {name=ga dir=in sim_pinnumber=3}
B 5 -142.5 -2.5 -137.5 2.5 {name=gb dir=in sim_pinnumber=4}
B 5 -22.5 57.5 -17.5 62.5 {name=s dir=inout sim_pinnumber=5}
B 5 17.5 57.5 22.5 62.5 {name=b dir=inout sim_pinnumber=6}
P 4 5 -120 -40 120 -40 120 40 -120 40 -120 -40 {}
T {@symname} 0 0 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} -120 -55 0 0 0.2 0.2 {}
T {da} 115 -20 0 1 0.2 0.2 {vcenter=true}
T {db} 115 0 0 1 0.2 0.2 {vcenter=true}
T {ga} -115 -20 0 0 0.2 0.2 {vcenter=true}
T {gb} -115 0 0 0 0.2 0.2 {vcenter=true}
T {s} -20 25 0 0 0.2 0.2 {hcenter=true}
T {b} 20 25 0 0 0.2 0.2 {hcenter=true}
