v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 60 -80 60 {}
L 4 -100 0 -80 0 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vdda dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=vssa dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=iramp dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=ibias dir=out}
B 5 97.5 17.5 102.5 22.5 {name=iref dir=out}
B 5 97.5 57.5 102.5 62.5 {name=ready dir=out}
T {@symname} -40 -100 0 0 0.25 0.25 {}
T {@name} -40 85 0 0 0.2 0.2 {}
T {vdda} -75 -65 0 0 0.15 0.15 {}
T {vssa} -75 55 0 0 0.15 0.15 {}
T {en} -75 -5 0 0 0.15 0.15 {}
T {iramp} 40 -65 0 0 0.15 0.15 {}
T {ibias} 40 -25 0 0 0.15 0.15 {}
T {iref} 40 15 0 0 0.15 0.15 {}
T {ready} 40 55 0 0 0.15 0.15 {}
