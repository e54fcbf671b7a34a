v {xschem version=3.4.7 file_version=1.2
* Written by python -m surpa.views.symbol --kit sky130 --out views/sky130; do not edit.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* transmission_gate is defined in build/sky130/spice/transmission_gate.spice"
}
V {}
S {}
E {}
L 4 -120 -20 -100 -20 {}
L 4 120 -20 100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 0 -80 0 -60 {}
L 4 0 80 0 60 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=a dir=inout sim_pinnumber=1}
B 5 117.5 -22.5 122.5 -17.5 {name=b dir=inout sim_pinnumber=2}
B 5 -122.5 -2.5 -117.5 2.5 {name=en dir=in sim_pinnumber=3}
B 5 -122.5 17.5 -117.5 22.5 {name=enb dir=in sim_pinnumber=4}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout sim_pinnumber=5}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout sim_pinnumber=6}
P 4 5 -100 -60 100 -60 100 60 -100 60 -100 -60 {}
T {@symname} 0 0 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} -100 -95 0 0 0.2 0.2 {}
T {a} -95 -20 0 0 0.2 0.2 {vcenter=true}
T {b} 95 -20 0 1 0.2 0.2 {vcenter=true}
T {en} -95 0 0 0 0.2 0.2 {vcenter=true}
T {enb} -95 20 0 0 0.2 0.2 {vcenter=true}
T {vdd} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 45 0 0 0.2 0.2 {hcenter=true}
