v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias} -100 -560 0 0 0.5 0.5 {}
T {Beta multiplier with a fourfold source-degenerated mirror (M2) on res_high_po, 10 uA per branch at typical.
en low: disable is high, vbn is pulled to vss, vbp to vdrv, and the start-up node kick is held low.
The start-up only acts with en high and no loop current, so it draws nothing in power-down.
vbp comes from its own unit branch (MO1, MO2), so that the load on vbp stays out of the loop.} -100 -500 0 0 0.25 0.25 {}
T {ME1: en is 1.8 V logic and turns this gate on directly} -60 190 0 0 0.18 0.18 {}
T {ME2: long pull-up, about 1.5 uA with en high} -60 -300 0 0 0.18 0.18 {}
T {MI1, MI2: minimum inverter for enable} 140 -330 0 0 0.18 0.18 {}
T {MD1, MD2, MD3: power-down clamps, leakage only} 340 -300 0 0 0.18 0.18 {}
T {M1, M3, M4: unit devices of the interface (W=2 L=2, W=4 L=2)} 540 -330 0 0 0.18 0.18 {}
T {M2: four unit devices, K = 4} 540 190 0 0 0.18 0.18 {}
T {R1: 37 um of 0.69 um res_high_po sets 10 uA} 640 340 0 0 0.18 0.18 {}
T {MS2: weak pull-up of kick, about 1.5 uA} 940 -300 0 0 0.18 0.18 {}
T {MS3: sinks up to 20 uA, so kick falls once the loop runs} 940 190 0 0 0.18 0.18 {}
T {MS4: holds kick low in power-down} 1140 220 0 0 0.18 0.18 {}
T {MS1: start-up, pulls vbp down while kick is high} 1340 190 0 0 0.18 0.18 {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=en}
C {opin.sym} 1600 -100 0 0 {name=p2 lab=vbp}
C {opin.sym} 1600 -60 0 0 {name=p3 lab=vbn}
C {iopin.sym} -200 -20 0 1 {name=p4 lab=vdd}
C {iopin.sym} -200 20 0 1 {name=p5 lab=vdrv}
C {iopin.sym} -200 60 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=ME2 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdrv}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=disable}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdrv}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=ME1 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=disable}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -200 0 0 {name=MI1 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l9 lab=vdrv}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=disable}
C {lab_pin.sym} 220 -170 0 1 {name=l11 lab=enable}
C {lab_pin.sym} 220 -200 0 1 {name=l12 lab=vdrv}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 100 0 0 {name=MI2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l13 lab=enable}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=disable}
C {lab_pin.sym} 220 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -200 0 0 {name=MD2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l17 lab=vdrv}
C {lab_pin.sym} 380 -200 0 0 {name=l18 lab=enable}
C {lab_pin.sym} 420 -170 0 1 {name=l19 lab=vbp_core}
C {lab_pin.sym} 420 -200 0 1 {name=l20 lab=vdrv}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 100 0 0 {name=MD1 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l21 lab=vbn}
C {lab_pin.sym} 380 100 0 0 {name=l22 lab=disable}
C {lab_pin.sym} 420 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -200 0 0 {name=M4 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l25 lab=vdrv}
C {lab_pin.sym} 580 -200 0 0 {name=l26 lab=vbp_core}
C {lab_pin.sym} 620 -170 0 1 {name=l27 lab=vbp_core}
C {lab_pin.sym} 620 -200 0 1 {name=l28 lab=vdrv}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -200 0 0 {name=M3 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l29 lab=vdrv}
C {lab_pin.sym} 780 -200 0 0 {name=l30 lab=vbp_core}
C {lab_pin.sym} 820 -170 0 1 {name=l31 lab=vbn}
C {lab_pin.sym} 820 -200 0 1 {name=l32 lab=vdrv}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 100 0 0 {name=M2[3:0] W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l33 lab=vbp_core}
C {lab_pin.sym} 580 100 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 620 130 0 1 {name=l35 lab=degen}
C {lab_pin.sym} 620 100 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 100 0 0 {name=M1 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l37 lab=vbn}
C {lab_pin.sym} 780 100 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 820 130 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=R1 W=0.69 L=37 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 270 0 1 {name=l41 lab=degen}
C {lab_pin.sym} 600 330 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 580 300 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -200 0 0 {name=MS2 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l44 lab=vdrv}
C {lab_pin.sym} 980 -200 0 0 {name=l45 lab=disable}
C {lab_pin.sym} 1020 -170 0 1 {name=l46 lab=kick}
C {lab_pin.sym} 1020 -200 0 1 {name=l47 lab=vdrv}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 100 0 0 {name=MS3 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l48 lab=kick}
C {lab_pin.sym} 980 100 0 0 {name=l49 lab=vbn}
C {lab_pin.sym} 1020 130 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 100 0 0 {name=MS4 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l52 lab=kick}
C {lab_pin.sym} 1180 100 0 0 {name=l53 lab=disable}
C {lab_pin.sym} 1220 130 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 100 0 0 {name=MS1 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l56 lab=vbp_core}
C {lab_pin.sym} 1380 100 0 0 {name=l57 lab=kick}
C {lab_pin.sym} 1420 130 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1420 100 0 1 {name=l59 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -200 0 0 {name=MO2 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l60 lab=vdrv}
C {lab_pin.sym} 1180 -200 0 0 {name=l61 lab=vbp}
C {lab_pin.sym} 1220 -170 0 1 {name=l62 lab=vbp}
C {lab_pin.sym} 1220 -200 0 1 {name=l63 lab=vdrv}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -200 0 0 {name=MD3 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l64 lab=vdrv}
C {lab_pin.sym} 1380 -200 0 0 {name=l65 lab=enable}
C {lab_pin.sym} 1420 -170 0 1 {name=l66 lab=vbp}
C {lab_pin.sym} 1420 -200 0 1 {name=l67 lab=vdrv}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 400 0 0 {name=MO1 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l68 lab=vbp}
C {lab_pin.sym} 1180 400 0 0 {name=l69 lab=vbn}
C {lab_pin.sym} 1220 430 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l71 lab=vss}
T {MO1, MO2: unit output branch for vbp. The dead-time generator's 0.3 pF on vbp slowed the loop past 120 ns} 1140 -330 0 0 0.18 0.18 {}
