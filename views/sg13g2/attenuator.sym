v {xschem version=3.4.7 file_version=1.2
* Written by python -m surpa.views.symbol --kit sg13g2 --out views/sg13g2; do not edit.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* attenuator is defined in build/sg13g2/spice/attenuator.spice"
}
V {}
S {}
E {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 100 -40 80 -40 {}
L 4 100 -20 80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 0 -100 0 -80 {}
L 4 0 100 0 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in sim_pinnumber=1}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in sim_pinnumber=2}
B 5 97.5 -42.5 102.5 -37.5 {name=outp dir=out sim_pinnumber=3}
B 5 97.5 -22.5 102.5 -17.5 {name=outn dir=out sim_pinnumber=4}
B 5 -102.5 -2.5 -97.5 2.5 {name=vcm dir=in sim_pinnumber=5}
B 5 -102.5 17.5 -97.5 22.5 {name=s0 dir=in sim_pinnumber=6}
B 5 -102.5 37.5 -97.5 42.5 {name=s1 dir=in sim_pinnumber=7}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout sim_pinnumber=8}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout sim_pinnumber=9}
P 4 5 -80 -80 80 -80 80 80 -80 80 -80 -80 {}
T {@symname} 0 0 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} -80 -115 0 0 0.2 0.2 {}
T {inp} -75 -40 0 0 0.2 0.2 {vcenter=true}
T {inn} -75 -20 0 0 0.2 0.2 {vcenter=true}
T {outp} 75 -40 0 1 0.2 0.2 {vcenter=true}
T {outn} 75 -20 0 1 0.2 0.2 {vcenter=true}
T {vcm} -75 0 0 0 0.2 0.2 {vcenter=true}
T {s0} -75 20 0 0 0.2 0.2 {vcenter=true}
T {s1} -75 40 0 0 0.2 0.2 {vcenter=true}
T {vdd} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 65 0 0 0.2 0.2 {hcenter=true}
