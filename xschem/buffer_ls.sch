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
C {lab_pin.sym} 20 -100 0 0 {name=l2 lab=vdrv}
T {MP1: 6 um, turn-off path, input near 20 fF} -40 -210 0 0 0.2 0.2 {}
N 20 -70 20 -40 {lab=stage1}
N -20 -100 -20 -160 {lab=in}
N -60 -160 -20 -160 {lab=in}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MN1 W=3 L=0.5 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0466667 nrs=0.0466667 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
T {MN1: 3 um, turn-on path} -40 290 0 0 0.2 0.2 {}
N 20 170 20 140 {lab=stage1}
N -20 200 -20 260 {lab=in}
N -60 260 -20 260 {lab=in}
N 20 -40 20 140 {lab=stage1}
N -60 -160 -60 260 {lab=in}
N -140 50 -60 50 {lab=in}
C {lab_pin.sym} -140 50 0 0 {name=l5 lab=in}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -100 0 0 {name=MP2 W=12 L=0.5 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0116667 nrs=0.0116667 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l6 lab=vdrv}
C {lab_pin.sym} 320 -100 0 0 {name=l7 lab=vdrv}
T {MP2: 12 um, turn-on path} 260 -210 0 0 0.2 0.2 {}
N 320 -70 320 -40 {lab=stage2}
N 280 -100 280 -160 {lab=stage1}
N 240 -160 280 -160 {lab=stage1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 200 0 0 {name=MN2 W=10 L=0.5 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.014 nrs=0.014 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l9 lab=vss}
T {MN2: 10 um, turn-off path} 260 290 0 0 0.2 0.2 {}
N 320 170 320 140 {lab=stage2}
N 280 200 280 260 {lab=stage1}
N 240 260 280 260 {lab=stage1}
N 320 -40 320 140 {lab=stage2}
N 240 -160 240 260 {lab=stage1}
N 20 50 240 50 {lab=stage1}
C {lab_pin.sym} 20 50 0 0 {name=l10 lab=stage1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -100 0 0 {name=MP3 W=40 L=0.5 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.0035 nrs=0.0035 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l11 lab=vdrv}
C {lab_pin.sym} 620 -100 0 0 {name=l12 lab=vdrv}
T {MP3: 40 um, turn-off path} 560 -210 0 0 0.2 0.2 {}
N 620 -70 620 -40 {lab=stage3}
N 580 -100 580 -160 {lab=stage2}
N 540 -160 580 -160 {lab=stage2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 200 0 0 {name=MN3 W=28 L=0.5 nf=4 mult=1 ad=4.06 as=6.09 pd=29.16 ps=43.74 nrd=0.005 nrs=0.005 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l14 lab=vss}
T {MN3: 28 um, turn-on path} 560 290 0 0 0.2 0.2 {}
N 620 170 620 140 {lab=stage3}
N 580 200 580 260 {lab=stage2}
N 540 260 580 260 {lab=stage2}
N 620 -40 620 140 {lab=stage3}
N 540 -160 540 260 {lab=stage2}
N 320 50 540 50 {lab=stage2}
C {lab_pin.sym} 320 50 0 0 {name=l15 lab=stage2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -100 0 0 {name=MP4A W=125 L=0.5 nf=16 mult=1 ad=18.125 as=20.3906 pd=129.64 ps=145.845 nrd=0.00112 nrs=0.00112 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l16 lab=vdrv}
C {lab_pin.sym} 920 -100 0 0 {name=l17 lab=vdrv}
T {MP4A: 250 um, lifts gl, turn-on} 860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 -100 0 0 {name=MP4B W=125 L=0.5 nf=16 mult=1 ad=18.125 as=20.3906 pd=129.64 ps=145.845 nrd=0.00112 nrs=0.00112 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1040 -130 0 0 {name=l18 lab=vdrv}
C {lab_pin.sym} 1040 -100 0 0 {name=l19 lab=vdrv}
T {MP4B: row 2 of 2} 980 -230 0 0 0.2 0.2 {}
N 920 -70 920 -40 {lab=gl}
N 880 -100 880 -160 {lab=stage3}
N 1040 -70 1040 -40 {lab=gl}
N 1000 -100 1000 -160 {lab=stage3}
N 920 -40 1040 -40 {lab=gl}
N 840 -160 1000 -160 {lab=stage3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 200 0 0 {name=MN4A W=165 L=0.5 nf=20 mult=1 ad=23.925 as=26.3175 pd=170.8 ps=187.88 nrd=0.000848485 nrs=0.000848485 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l21 lab=vss}
T {MN4A: 330 um, drops gl in about 0.4 ns (90-10), turn-off} 860 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 200 0 0 {name=MN4B W=165 L=0.5 nf=20 mult=1 ad=23.925 as=26.3175 pd=170.8 ps=187.88 nrd=0.000848485 nrs=0.000848485 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1040 230 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1040 200 0 0 {name=l23 lab=vss}
T {MN4B: row 2 of 2} 980 310 0 0 0.2 0.2 {}
N 920 170 920 140 {lab=gl}
N 880 200 880 260 {lab=stage3}
N 1040 170 1040 140 {lab=gl}
N 1000 200 1000 260 {lab=stage3}
N 920 140 1040 140 {lab=gl}
N 840 260 1000 260 {lab=stage3}
N 920 -40 920 140 {lab=gl}
N 840 -160 840 260 {lab=stage3}
N 620 50 840 50 {lab=stage3}
C {lab_pin.sym} 620 50 0 0 {name=l24 lab=stage3}
N 920 50 1160 50 {lab=gl}
C {lab_pin.sym} 1160 50 0 0 {name=l25 lab=gl}
