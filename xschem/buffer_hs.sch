v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {High-side gate buffer} -100 -300 0 0 0.5 0.5 {}
T {Three stages into about 13 pF of switch_hs gate. The turn-off path (in falling, gh rising)
runs through M1, M4 and M5, which are sized up. The turn-on devices are smaller but not
much, so the dead time added by the buffers stays nearly constant over corners.} -100 -240 0 0 0.25 0.25 {}
T {M1: 14 um keeps the input near 35 fF} -60 -170 0 0 0.2 0.2 {}
T {M2: 8 um, turn-on path} -60 140 0 0 0.2 0.2 {}
T {M3: 100 um, turn-on path} 240 -170 0 0 0.2 0.2 {}
T {M4: 120 um pulls stage2 down for turn-off} 240 140 0 0 0.2 0.2 {}
T {M5: 1.2 mm lifts gh in 0.3 ns (10-90)} 540 -170 0 0 0.2 0.2 {}
T {M6: 0.8 mm, turn-on with a 0.5 ns fall} 540 140 0 0 0.2 0.2 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} 800 0 0 0 {name=p2 lab=gh}
C {iopin.sym} -200 200 0 1 {name=p3 lab=vdrv}
C {iopin.sym} -200 240 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -60 0 0 {name=M1 W=14 L=0.5 nf=2 mult=1 ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0.01 nrs=0.01 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=vdrv}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=stage1}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdrv}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 60 0 0 {name=M2 W=8 L=0.5 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0175 nrs=0.0175 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=stage1}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -60 0 0 {name=M3 W=100 L=0.5 nf=12 mult=1 ad=14.5 as=16.9167 pd=103.48 ps=120.727 nrd=0.0014 nrs=0.0014 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=l9 lab=vdrv}
C {lab_pin.sym} 280 -60 0 0 {name=l10 lab=stage1}
C {lab_pin.sym} 320 -30 0 1 {name=l11 lab=stage2}
C {lab_pin.sym} 320 -60 0 1 {name=l12 lab=vdrv}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 60 0 0 {name=M4 W=120 L=0.5 nf=16 mult=1 ad=17.4 as=19.575 pd=124.64 ps=140.22 nrd=0.001167 nrs=0.001167 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l13 lab=stage2}
C {lab_pin.sym} 280 60 0 0 {name=l14 lab=stage1}
C {lab_pin.sym} 320 90 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 60 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -60 0 0 {name=M5 W=1200 L=0.5 nf=150 mult=1 ad=174 as=176.32 pd=1243.5 ps=1260.08 nrd=0.0001167 nrs=0.0001167 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=l17 lab=vdrv}
C {lab_pin.sym} 580 -60 0 0 {name=l18 lab=stage2}
C {lab_pin.sym} 620 -30 0 1 {name=l19 lab=gh}
C {lab_pin.sym} 620 -60 0 1 {name=l20 lab=vdrv}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 60 0 0 {name=M6 W=800 L=0.5 nf=100 mult=1 ad=116 as=118.32 pd=829 ps=845.58 nrd=0.000175 nrs=0.000175 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l21 lab=gh}
C {lab_pin.sym} 580 60 0 0 {name=l22 lab=stage2}
C {lab_pin.sym} 620 90 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 60 0 1 {name=l24 lab=vss}
