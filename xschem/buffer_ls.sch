v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Low-side gate buffer} -100 -300 0 0 0.5 0.5 {}
T {Two stages into about 5 pF of switch_ls gate. The turn-off path (in falling, gl falling)
runs through M1 and M4 and is sized to match the turn-off of buffer_hs.} -100 -240 0 0 0.25 0.25 {}
T {M1: 18 um, turn-off path, input near 40 fF} -60 -170 0 0 0.2 0.2 {}
T {M2: 8 um, turn-on path} -60 140 0 0 0.2 0.2 {}
T {M3: 250 um, turn-on path} 240 -170 0 0 0.2 0.2 {}
T {M4: 330 um drops gl in 0.4 ns (90-10)} 240 140 0 0 0.2 0.2 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} 500 0 0 0 {name=p2 lab=gl}
C {iopin.sym} -200 200 0 1 {name=p3 lab=vdrv}
C {iopin.sym} -200 240 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -60 0 0 {name=M1 W=18 L=0.5 nf=2 mult=1 ad=2.61 as=5.22 pd=18.58 ps=37.16 nrd=0.007778 nrs=0.007778 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=vdrv}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=stage1}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdrv}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 60 0 0 {name=M2 W=8 L=0.5 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0175 nrs=0.0175 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=stage1}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -60 0 0 {name=M3 W=250 L=0.5 nf=32 mult=1 ad=36.25 as=38.5156 pd=259.28 ps=275.485 nrd=0.00056 nrs=0.00056 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=l9 lab=vdrv}
C {lab_pin.sym} 280 -60 0 0 {name=l10 lab=stage1}
C {lab_pin.sym} 320 -30 0 1 {name=l11 lab=gl}
C {lab_pin.sym} 320 -60 0 1 {name=l12 lab=vdrv}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 60 0 0 {name=M4 W=330 L=0.5 nf=40 mult=1 ad=47.85 as=50.2425 pd=341.6 ps=358.68 nrd=0.0004242 nrs=0.0004242 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l13 lab=gl}
C {lab_pin.sym} 280 60 0 0 {name=l14 lab=stage1}
C {lab_pin.sym} 320 90 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 60 0 1 {name=l16 lab=vss}
