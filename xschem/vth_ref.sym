v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 180 -100 180 -100 -20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=vdda dir=inout}
B 5 -142.5 57.5 -137.5 62.5 {name=vssa dir=inout}
B 5 -142.5 97.5 -137.5 102.5 {name=en dir=in}
B 5 -142.5 137.5 -137.5 142.5 {name=iref dir=inout}
B 5 137.5 17.5 142.5 22.5 {name=vref dir=out}
L 4 -140 20 -100 20 {}
T {vdda} -90 14 0 0 0.2 0.2 {}
L 4 -140 60 -100 60 {}
T {vssa} -90 54 0 0 0.2 0.2 {}
L 4 -140 100 -100 100 {}
T {en} -90 94 0 0 0.2 0.2 {}
L 4 -140 140 -100 140 {}
T {iref} -90 134 0 0 0.2 0.2 {}
L 4 100 20 140 20 {}
T {vref} 90 14 0 1 0.2 0.2 {}
T {@symname} -60 -45 0 0 0.25 0.25 {}
T {@name} -60 -70 0 0 0.25 0.25 {}
