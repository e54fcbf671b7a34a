v {xschem version=3.4.7 file_version=1.2
* Written by python -m surpa.views.symbol --kit sg13g2 --out views/sg13g2; do not edit.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* current_mirror is defined in build/sg13g2/spice/current_mirror.spice"
}
V {}
S {}
E {}
L 4 -120 0 -100 0 {}
L 4 120 0 100 0 {}
L 4 -20 60 -20 40 {}
L 4 20 60 20 40 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=din dir=in sim_pinnumber=1}
B 5 117.5 -2.5 122.5 2.5 {name=dout dir=out sim_pinnumber=2}
B 5 -22.5 57.5 -17.5 62.5 {name=s dir=inout sim_pinnumber=3}
B 5 17.5 57.5 22.5 62.5 {name=b dir=inout sim_pinnumber=4}
P 4 5 -100 -20 100 -20 100 40 -100 40 -100 -20 {}
T {@symname} 0 10 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} -100 -35 0 0 0.2 0.2 {}
T {din} -95 0 0 0 0.2 0.2 {vcenter=true}
T {dout} 95 0 0 1 0.2 0.2 {vcenter=true}
T {s} -20 25 0 0 0.2 0.2 {hcenter=true}
T {b} 20 25 0 0 0.2 0.2 {hcenter=true}
