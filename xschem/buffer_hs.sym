v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 20 80 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=gh dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=vdrv dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout}
T {in} -55 -26 0 0 0.2 0.2 {}
T {gh} 55 -26 0 1 0.2 0.2 {}
T {vdrv} -55 14 0 0 0.2 0.2 {}
T {vss} 55 14 0 1 0.2 0.2 {}
T {@symname} -50 50 0 0 0.2 0.2 {}
T {@name} -50 -60 0 0 0.2 0.2 {}
