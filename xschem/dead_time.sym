v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 220 {}
T {@symname} -60 225 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.3 0.3 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=hs_p dir=in}
L 4 -100 0 -80 0 {}
T {hs_p} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=hs_n dir=in}
L 4 -100 20 -80 20 {}
T {hs_n} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ls_p dir=in}
L 4 -100 40 -80 40 {}
T {ls_p} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=ls_n dir=in}
L 4 -100 60 -80 60 {}
T {ls_n} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vbp dir=in}
L 4 -100 80 -80 80 {}
T {vbp} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vbn dir=in}
L 4 -100 100 -80 100 {}
T {vbn} -75 94 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=hs_on dir=out}
L 4 80 0 100 0 {}
T {hs_on} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=ls_on dir=out}
L 4 80 20 100 20 {}
T {ls_on} 75 14 0 1 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=sw dir=in}
L 4 -100 120 -80 120 {}
T {sw} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=gl dir=in}
L 4 -100 140 -80 140 {}
T {gl} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=gh dir=in}
L 4 -100 160 -80 160 {}
T {gh} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=vdrv dir=inout}
L 4 -100 180 -80 180 {}
T {vdrv} -75 174 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=vss dir=inout}
L 4 -100 200 -80 200 {}
T {vss} -75 194 0 0 0.2 0.2 {}
