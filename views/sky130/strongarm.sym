v {xschem version=3.4.7 file_version=1.2
* Written by python -m surpa.views.symbol --kit sky130 --out views/sky130; do not edit.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* strongarm is defined in build/sky130/spice/strongarm.spice"
}
V {}
S {}
E {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 100 -20 80 -20 {}
L 4 100 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 80 0 60 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inp dir=in sim_pinnumber=1}
B 5 -102.5 -2.5 -97.5 2.5 {name=inn dir=in sim_pinnumber=2}
B 5 -102.5 17.5 -97.5 22.5 {name=clk dir=in sim_pinnumber=3}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out sim_pinnumber=4}
B 5 97.5 -2.5 102.5 2.5 {name=outn dir=out sim_pinnumber=5}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout sim_pinnumber=6}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout sim_pinnumber=7}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
T {@symname} 0 0 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} -80 -95 0 0 0.2 0.2 {}
T {inp} -75 -20 0 0 0.2 0.2 {vcenter=true}
T {inn} -75 0 0 0 0.2 0.2 {vcenter=true}
T {clk} -75 20 0 0 0.2 0.2 {vcenter=true}
T {outp} 75 -20 0 1 0.2 0.2 {vcenter=true}
T {outn} 75 0 0 1 0.2 0.2 {vcenter=true}
T {vdd} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 45 0 0 0.2 0.2 {hcenter=true}
