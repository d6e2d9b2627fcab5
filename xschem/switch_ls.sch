v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Low-side switch} -120 -260 0 0 0.5 0.5 {}
T {Ten shared-drain NMOS blocks, 3.1 mm in all for 0.7 ohm at typical (vgs 3.3 V).
nrd and nrs are the model's own default (0.14/W).
Each block is 40 fingers of 7.75 um with the drain strips in the middle to keep
the junction on sw small. The body goes to vss, the source to pgnd.} -120 -200 0 0 0.25 0.25 {}
C {ipin.sym} -100 0 0 0 {name=p1 lab=gl}
C {iopin.sym} -100 60 0 1 {name=p2 lab=sw}
C {iopin.sym} -100 100 0 1 {name=p3 lab=pgnd}
C {iopin.sym} -100 140 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 0 0 0 {name=M[9:0]
W=310
L=0.5
nf=40
mult=1
ad=44.95
as=47.1975
pd=321.6
ps=337.68
nrd=0.000452
nrs=0.000452
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=sw}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=gl}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=pgnd}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
