v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} -300 40 0 0 {name=p2 lab=gl}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vdrv}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vss}
T {buffer_ls: typed out by xschem/buffer.py, which carries the sizes; edit that script, not this file.} -300 -300 0 0 0.3 0.3 {}
T {Four stages into about 5 pF of switch_ls gate, each with a fan-out near 3, so that a 1 ns request still reaches the switch.} -300 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=MP1 W=6 L=0.5 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.0233333 nrs=0.0233333 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdrv}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=stage1}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdrv}
T {MP1: 6 um, turn-off path, input near 20 fF} -40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MN1 W=3 L=0.5 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0466667 nrs=0.0466667 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=stage1}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {MN1: 3 um, turn-on path} -40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -100 0 0 {name=MP2 W=12 L=0.5 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0116667 nrs=0.0116667 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l9 lab=vdrv}
C {lab_pin.sym} 380 -100 0 0 {name=l10 lab=stage1}
C {lab_pin.sym} 420 -70 0 0 {name=l11 lab=stage2}
C {lab_pin.sym} 420 -100 0 0 {name=l12 lab=vdrv}
T {MP2: 12 um, turn-on path} 360 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=MN2 W=10 L=0.5 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.014 nrs=0.014 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l13 lab=stage2}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=stage1}
C {lab_pin.sym} 420 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l16 lab=vss}
T {MN2: 10 um, turn-off path} 360 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -100 0 0 {name=MP3 W=40 L=0.5 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.0035 nrs=0.0035 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l17 lab=vdrv}
C {lab_pin.sym} 780 -100 0 0 {name=l18 lab=stage2}
C {lab_pin.sym} 820 -70 0 0 {name=l19 lab=stage3}
C {lab_pin.sym} 820 -100 0 0 {name=l20 lab=vdrv}
T {MP3: 40 um, turn-off path} 760 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 200 0 0 {name=MN3 W=28 L=0.5 nf=4 mult=1 ad=4.06 as=6.09 pd=29.16 ps=43.74 nrd=0.005 nrs=0.005 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l21 lab=stage3}
C {lab_pin.sym} 780 200 0 0 {name=l22 lab=stage2}
C {lab_pin.sym} 820 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l24 lab=vss}
T {MN3: 28 um, turn-on path} 760 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -100 0 0 {name=MP4A W=125 L=0.5 nf=16 mult=1 ad=18.125 as=20.3906 pd=129.64 ps=145.845 nrd=0.00112 nrs=0.00112 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l25 lab=vdrv}
C {lab_pin.sym} 1180 -100 0 0 {name=l26 lab=stage3}
C {lab_pin.sym} 1220 -70 0 0 {name=l27 lab=gl}
C {lab_pin.sym} 1220 -100 0 0 {name=l28 lab=vdrv}
T {MP4A: 250 um, lifts gl, turn-on} 1160 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 -40 0 0 {name=MP4B W=125 L=0.5 nf=16 mult=1 ad=18.125 as=20.3906 pd=129.64 ps=145.845 nrd=0.00112 nrs=0.00112 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 -70 0 0 {name=l29 lab=vdrv}
C {lab_pin.sym} 1240 -40 0 0 {name=l30 lab=stage3}
C {lab_pin.sym} 1280 -10 0 0 {name=l31 lab=gl}
C {lab_pin.sym} 1280 -40 0 0 {name=l32 lab=vdrv}
T {MP4B: row 2 of 2} 1220 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=MN4A W=165 L=0.5 nf=20 mult=1 ad=23.925 as=26.3175 pd=170.8 ps=187.88 nrd=0.000848485 nrs=0.000848485 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l33 lab=gl}
C {lab_pin.sym} 1180 200 0 0 {name=l34 lab=stage3}
C {lab_pin.sym} 1220 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l36 lab=vss}
T {MN4A: 330 um, drops gl in about 0.4 ns (90-10), turn-off} 1160 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 260 0 0 {name=MN4B W=165 L=0.5 nf=20 mult=1 ad=23.925 as=26.3175 pd=170.8 ps=187.88 nrd=0.000848485 nrs=0.000848485 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l37 lab=gl}
C {lab_pin.sym} 1240 260 0 0 {name=l38 lab=stage3}
C {lab_pin.sym} 1280 290 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1280 260 0 0 {name=l40 lab=vss}
T {MN4B: row 2 of 2} 1220 310 0 0 0.2 0.2 {}
