v {xschem version=3.4.7 file_version=1.2
* Written by python -m surpa.views.symbol --kit sky130 --out views/sky130; do not edit.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* resistor_array is defined in build/sky130/spice/resistor_array.spice"
}
V {}
S {}
E {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 0 140 0 120 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=t0 dir=inout sim_pinnumber=1}
B 5 -102.5 -62.5 -97.5 -57.5 {name=t1 dir=inout sim_pinnumber=2}
B 5 -102.5 -42.5 -97.5 -37.5 {name=t2 dir=inout sim_pinnumber=3}
B 5 -102.5 -22.5 -97.5 -17.5 {name=t3 dir=inout sim_pinnumber=4}
B 5 -102.5 -2.5 -97.5 2.5 {name=t4 dir=inout sim_pinnumber=5}
B 5 -102.5 17.5 -97.5 22.5 {name=t5 dir=inout sim_pinnumber=6}
B 5 -102.5 37.5 -97.5 42.5 {name=t6 dir=inout sim_pinnumber=7}
B 5 -102.5 57.5 -97.5 62.5 {name=t7 dir=inout sim_pinnumber=8}
B 5 -102.5 77.5 -97.5 82.5 {name=t8 dir=inout sim_pinnumber=9}
B 5 -2.5 137.5 2.5 142.5 {name=b dir=inout sim_pinnumber=10}
P 4 5 -80 -100 80 -100 80 120 -80 120 -80 -100 {}
T {@symname} 0 10 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} -80 -115 0 0 0.2 0.2 {}
T {t0} -75 -80 0 0 0.2 0.2 {vcenter=true}
T {t1} -75 -60 0 0 0.2 0.2 {vcenter=true}
T {t2} -75 -40 0 0 0.2 0.2 {vcenter=true}
T {t3} -75 -20 0 0 0.2 0.2 {vcenter=true}
T {t4} -75 0 0 0 0.2 0.2 {vcenter=true}
T {t5} -75 20 0 0 0.2 0.2 {vcenter=true}
T {t6} -75 40 0 0 0.2 0.2 {vcenter=true}
T {t7} -75 60 0 0 0.2 0.2 {vcenter=true}
T {t8} -75 80 0 0 0.2 0.2 {vcenter=true}
T {b} 0 105 0 0 0.2 0.2 {hcenter=true}
