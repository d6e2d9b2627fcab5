v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=en dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=vbp dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=vbn dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=vdrv dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
T {en} -55 -46 0 0 0.2 0.2 {}
T {vbp} 55 -46 0 1 0.2 0.2 {}
T {vbn} 55 -6 0 1 0.2 0.2 {}
T {vdd} -55 -6 0 0 0.2 0.2 {}
T {vdrv} -55 14 0 0 0.2 0.2 {}
T {vss} -55 34 0 0 0.2 0.2 {}
T {@symname} -50 70 0 0 0.2 0.2 {}
T {@name} -50 -80 0 0 0.2 0.2 {}
