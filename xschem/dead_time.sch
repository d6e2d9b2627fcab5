v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=hs_p}
C {ipin.sym} -400 40 0 0 {name=p2 lab=hs_n}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ls_p}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ls_n}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vbp}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vbn}
C {opin.sym} -400 240 0 0 {name=p7 lab=hs_on}
C {opin.sym} -400 280 0 0 {name=p8 lab=ls_on}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdrv}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
T {dead_time: typed out by xschem/dead_time.py, which carries the reasons; edit that script, not this file.} -400 -260 0 0 0.3 0.3 {}
T {Turn-off is gates only. Turn-on waits for the request and for the other side's output to be low, then for R C (res_high_po into MIM) and the output gate.} -400 -220 0 0 0.3 0.3 {}
T {The high side's turn-off path is two inverters longer, so the low side leads by about 0.2 ns.} -400 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 500 0 0 {name=CBP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 470 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} -400 530 0 0 {name=l2 lab=vdrv}
T {CBP: MIM 5 x 5 um, 60 fF: holds vbp against the MST gates' kicks. At 0.5 pF the bias took 150 ns to settle} -440 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPhnb W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0175 nrs=0.0175 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdrv}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=hs_n}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=h_nb}
C {lab_pin.sym} 20 0 0 0 {name=l6 lab=vdrv}
T {MPhnb: 8 um lifts X_nb fast on the falling X_n (turn-on edge)} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 0 0 0 {name=MNhnb W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l7 lab=h_nb}
C {lab_pin.sym} 200 0 0 0 {name=l8 lab=hs_n}
C {lab_pin.sym} 240 30 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l10 lab=vss}
T {MNhnb: 2 um: X_nb falls once X_n is past mid-rail, so that the side latch flips in time for a 2 ns pulse} 180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 0 0 0 {name=MPhpb W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l11 lab=vdrv}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=hs_p}
C {lab_pin.sym} 460 30 0 0 {name=l13 lab=h_pb}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=vdrv}
T {MPhpb: X_pb only feeds the side latch} 400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 0 0 0 {name=MNhpb W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 -30 0 0 {name=l15 lab=h_pb}
C {lab_pin.sym} 640 0 0 0 {name=l16 lab=hs_p}
C {lab_pin.sym} 680 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 680 0 0 0 {name=l18 lab=vss}
T {MNhpb: as MNnb, for a lighter load} 620 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 0 0 0 {name=MPhlsa W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l19 lab=vdrv}
C {lab_pin.sym} 860 0 0 0 {name=l20 lab=h_pb}
C {lab_pin.sym} 900 30 0 0 {name=l21 lab=h_s}
C {lab_pin.sym} 900 0 0 0 {name=l22 lab=vdrv}
T {MPhlsa: side latch, 2 um: flips within 0.2 ns of the rail} 840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 0 0 0 {name=MPhlsb W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l23 lab=vdrv}
C {lab_pin.sym} 1080 0 0 0 {name=l24 lab=h_sb}
C {lab_pin.sym} 1120 30 0 0 {name=l25 lab=h_s}
C {lab_pin.sym} 1120 0 0 0 {name=l26 lab=vdrv}
T {MPhlsb: side latch, 2 um: flips within 0.2 ns of the rail} 1060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 0 0 0 {name=MNhlsa W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 0 {name=l27 lab=h_s}
C {lab_pin.sym} 1300 0 0 0 {name=l28 lab=h_pb}
C {lab_pin.sym} 1340 30 0 0 {name=l29 lab=h_lsm}
C {lab_pin.sym} 1340 0 0 0 {name=l30 lab=vss}
T {MNhlsa: side latch, 2 um: flips within 0.2 ns of the rail} 1280 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1540 0 0 0 {name=MNhlsb W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l31 lab=h_lsm}
C {lab_pin.sym} 1520 0 0 0 {name=l32 lab=h_sb}
C {lab_pin.sym} 1560 30 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1560 0 0 0 {name=l34 lab=vss}
T {MNhlsb: side latch, 2 um: flips within 0.2 ns of the rail} 1500 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 0 0 0 {name=MPhlra W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 0 {name=l35 lab=vdrv}
C {lab_pin.sym} 1740 0 0 0 {name=l36 lab=h_nb}
C {lab_pin.sym} 1780 30 0 0 {name=l37 lab=h_sb}
C {lab_pin.sym} 1780 0 0 0 {name=l38 lab=vdrv}
T {MPhlra: side latch, 2 um: flips within 0.2 ns of the rail} 1720 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1980 0 0 0 {name=MPhlrb W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l39 lab=vdrv}
C {lab_pin.sym} 1960 0 0 0 {name=l40 lab=h_s}
C {lab_pin.sym} 2000 30 0 0 {name=l41 lab=h_sb}
C {lab_pin.sym} 2000 0 0 0 {name=l42 lab=vdrv}
T {MPhlrb: side latch, 2 um: flips within 0.2 ns of the rail} 1940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 0 0 0 {name=MNhlra W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l43 lab=h_sb}
C {lab_pin.sym} 2180 0 0 0 {name=l44 lab=h_nb}
C {lab_pin.sym} 2220 30 0 0 {name=l45 lab=h_lrm}
C {lab_pin.sym} 2220 0 0 0 {name=l46 lab=vss}
T {MNhlra: side latch, 2 um: flips within 0.2 ns of the rail} 2160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2420 0 0 0 {name=MNhlrb W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2440 -30 0 0 {name=l47 lab=h_lrm}
C {lab_pin.sym} 2400 0 0 0 {name=l48 lab=h_s}
C {lab_pin.sym} 2440 30 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 2440 0 0 0 {name=l50 lab=vss}
T {MNhlrb: side latch, 2 um: flips within 0.2 ns of the rail} 2380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MAh W=1.5 L=0.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.0933333 nrs=0.0933333 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l51 lab=h_reqb}
C {lab_pin.sym} -20 300 0 0 {name=l52 lab=hs_p}
C {lab_pin.sym} 20 330 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l54 lab=vss}
T {MAh: holds X_reqb low while on; no edge uses it} -40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 300 0 0 {name=MBh W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0175 nrs=0.0175 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 270 0 0 {name=l55 lab=h_reqb}
C {lab_pin.sym} 200 300 0 0 {name=l56 lab=h_sb}
C {lab_pin.sym} 240 330 0 0 {name=l57 lab=h_am}
C {lab_pin.sym} 240 300 0 0 {name=l58 lab=vss}
T {MBh: turn-on pull-down, stacked: 8 um} 180 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 300 0 0 {name=MCh W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0175 nrs=0.0175 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 270 0 0 {name=l59 lab=h_am}
C {lab_pin.sym} 420 300 0 0 {name=l60 lab=h_nb}
C {lab_pin.sym} 460 330 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 460 300 0 0 {name=l62 lab=vss}
T {MCh: turn-on pull-down, stacked: 8 um} 400 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 300 0 0 {name=MDh W=20 L=0.5 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.007 nrs=0.007 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 270 0 0 {name=l63 lab=vdrv}
C {lab_pin.sym} 640 300 0 0 {name=l64 lab=hs_p}
C {lab_pin.sym} 680 330 0 0 {name=l65 lab=h_ap}
C {lab_pin.sym} 680 300 0 0 {name=l66 lab=vdrv}
T {MDh: turn-off pull-up, the timing edge: 20 um} 620 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 300 0 0 {name=MEh W=16 L=0.5 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.00875 nrs=0.00875 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l67 lab=h_ap}
C {lab_pin.sym} 860 300 0 0 {name=l68 lab=h_sb}
C {lab_pin.sym} 900 330 0 0 {name=l69 lab=h_reqb}
C {lab_pin.sym} 900 300 0 0 {name=l70 lab=vdrv}
T {MEh: in parallel with MF under MD} 840 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 300 0 0 {name=MFh W=16 L=0.5 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.00875 nrs=0.00875 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 270 0 0 {name=l71 lab=h_ap}
C {lab_pin.sym} 1080 300 0 0 {name=l72 lab=h_nb}
C {lab_pin.sym} 1120 330 0 0 {name=l73 lab=h_reqb}
C {lab_pin.sym} 1120 300 0 0 {name=l74 lab=vdrv}
T {MFh: in parallel with ME under MD} 1060 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 300 0 0 {name=MPhx1 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1340 270 0 0 {name=l75 lab=vdrv}
C {lab_pin.sym} 1300 300 0 0 {name=l76 lab=h_reqb}
C {lab_pin.sym} 1340 330 0 0 {name=l77 lab=h_rq1}
C {lab_pin.sym} 1340 300 0 0 {name=l78 lab=vdrv}
T {MPhx1: 4 um: the turn-on edge passes fast} 1280 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1540 300 0 0 {name=MNhx1 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1560 270 0 0 {name=l79 lab=h_rq1}
C {lab_pin.sym} 1520 300 0 0 {name=l80 lab=h_reqb}
C {lab_pin.sym} 1560 330 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1560 300 0 0 {name=l82 lab=vss}
T {MNhx1: 1 um: slow on the turn-off edge, the high side's lag} 1500 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 300 0 0 {name=MPhx2 W=6 L=0.5 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0233333 nrs=0.0233333 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 270 0 0 {name=l83 lab=vdrv}
C {lab_pin.sym} 1740 300 0 0 {name=l84 lab=h_rq1}
C {lab_pin.sym} 1780 330 0 0 {name=l85 lab=h_reqbd}
C {lab_pin.sym} 1780 300 0 0 {name=l86 lab=vdrv}
T {MPhx2: 6 um lifts MO1 and MO3 on the turn-off edge, with the lag} 1720 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1980 300 0 0 {name=MNhx2 W=6 L=0.5 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0233333 nrs=0.0233333 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l87 lab=h_reqbd}
C {lab_pin.sym} 1960 300 0 0 {name=l88 lab=h_rq1}
C {lab_pin.sym} 2000 330 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 2000 300 0 0 {name=l90 lab=vss}
T {MNhx2: 6 um: the turn-on edge passes fast} 1940 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=MSTh W=48 L=0.5 nf=1 mult=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.00291667 nrs=0.00291667 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l91 lab=vdrv}
C {lab_pin.sym} -20 600 0 0 {name=l92 lab=vbp}
C {lab_pin.sym} 20 630 0 0 {name=l93 lab=h_stm}
C {lab_pin.sym} 20 600 0 0 {name=l94 lab=vdrv}
T {MSTh: gate at vbp: off with the bias off; 48 um, small beside R} -40 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 600 0 0 {name=MPenh W=48 L=0.5 nf=1 mult=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.00291667 nrs=0.00291667 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 570 0 0 {name=l95 lab=h_stm}
C {lab_pin.sym} 200 600 0 0 {name=l96 lab=hs_n}
C {lab_pin.sym} 240 630 0 0 {name=l97 lab=h_enm}
C {lab_pin.sym} 240 600 0 0 {name=l98 lab=vdrv}
T {MPenh: series pull-up, small beside R} 180 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 600 0 0 {name=MPoeh W=48 L=0.5 nf=1 mult=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.00291667 nrs=0.00291667 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 570 0 0 {name=l99 lab=h_enm}
C {lab_pin.sym} 420 600 0 0 {name=l100 lab=ls_on}
C {lab_pin.sym} 460 630 0 0 {name=l101 lab=h_en}
C {lab_pin.sym} 460 600 0 0 {name=l102 lab=vdrv}
T {MPoeh: series pull-up next to X_en, as the other side's turn-off comes last} 400 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 600 0 0 {name=MNenh W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 570 0 0 {name=l103 lab=h_en}
C {lab_pin.sym} 640 600 0 0 {name=l104 lab=hs_n}
C {lab_pin.sym} 680 630 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 680 600 0 0 {name=l106 lab=vss}
T {MNenh: resets the delay once X_n has risen} 620 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 600 0 0 {name=Rh W=0.35 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 570 0 0 {name=l107 lab=h_en}
C {lab_pin.sym} 880 630 0 0 {name=l108 lab=h_rc}
C {lab_pin.sym} 860 600 0 0 {name=l109 lab=vss}
T {Rh: res_high_po 0.35 x 1 um: the R of the delay} 840 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 600 0 0 {name=Ch model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 570 0 0 {name=l110 lab=h_rc}
C {lab_pin.sym} 1100 630 0 0 {name=l111 lab=vss}
T {Ch: MIM 3.2 x 3.2 um: the C of the delay} 1060 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 600 0 0 {name=MPhdn W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0175 nrs=0.0175 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1340 570 0 0 {name=l112 lab=vdrv}
C {lab_pin.sym} 1300 600 0 0 {name=l113 lab=h_rc}
C {lab_pin.sym} 1340 630 0 0 {name=l114 lab=h_donb}
C {lab_pin.sym} 1340 600 0 0 {name=l115 lab=vdrv}
T {MPhdn: 8 um: with MNdn the trip sits a little under vdrv/2} 1280 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1540 600 0 0 {name=MNhdn W=12 L=0.5 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0116667 nrs=0.0116667 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1560 570 0 0 {name=l116 lab=h_donb}
C {lab_pin.sym} 1520 600 0 0 {name=l117 lab=h_rc}
C {lab_pin.sym} 1560 630 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 1560 600 0 0 {name=l119 lab=vss}
T {MNhdn: 12 um: drives MO2, the output's last edge} 1500 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 600 0 0 {name=MO5h W=48 L=0.5 nf=1 mult=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.00291667 nrs=0.00291667 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 570 0 0 {name=l120 lab=vdrv}
C {lab_pin.sym} 1740 600 0 0 {name=l121 lab=ls_on}
C {lab_pin.sym} 1780 630 0 0 {name=l122 lab=h_om1}
C {lab_pin.sym} 1780 600 0 0 {name=l123 lab=vdrv}
T {MO5h: interlock, top of the stack as it settles first: no turn-on while the other side is on} 1720 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1980 600 0 0 {name=MO1h W=48 L=0.5 nf=1 mult=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.00291667 nrs=0.00291667 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l124 lab=h_om1}
C {lab_pin.sym} 1960 600 0 0 {name=l125 lab=h_reqbd}
C {lab_pin.sym} 2000 630 0 0 {name=l126 lab=h_om2}
C {lab_pin.sym} 2000 600 0 0 {name=l127 lab=vdrv}
T {MO1h: series pull-up of three: 48 um each} 1940 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 600 0 0 {name=MO2h W=48 L=0.5 nf=1 mult=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.00291667 nrs=0.00291667 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=l128 lab=h_om2}
C {lab_pin.sym} 2180 600 0 0 {name=l129 lab=h_donb}
C {lab_pin.sym} 2220 630 0 0 {name=l130 lab=hs_on}
C {lab_pin.sym} 2220 600 0 0 {name=l131 lab=vdrv}
T {MO2h: next to the output, as the delay's edge comes last} 2160 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2420 600 0 0 {name=MO3h W=12 L=0.5 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0116667 nrs=0.0116667 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2440 570 0 0 {name=l132 lab=hs_on}
C {lab_pin.sym} 2400 600 0 0 {name=l133 lab=h_reqbd}
C {lab_pin.sym} 2440 630 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 2440 600 0 0 {name=l135 lab=vss}
T {MO3h: turn-off pull-down, the timing edge: 12 um} 2380 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2640 600 0 0 {name=MO4h W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2660 570 0 0 {name=l136 lab=hs_on}
C {lab_pin.sym} 2620 600 0 0 {name=l137 lab=h_donb}
C {lab_pin.sym} 2660 630 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 2660 600 0 0 {name=l139 lab=vss}
T {MO4h: holds X_on low while the delay runs} 2600 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2860 600 0 0 {name=MO6h W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2880 570 0 0 {name=l140 lab=hs_on}
C {lab_pin.sym} 2840 600 0 0 {name=l141 lab=ls_on}
C {lab_pin.sym} 2880 630 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 2880 600 0 0 {name=l143 lab=vss}
T {MO6h: holds X_on low while the other side is on} 2820 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1200 0 0 {name=MPlnb W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0175 nrs=0.0175 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l144 lab=vdrv}
C {lab_pin.sym} -20 1200 0 0 {name=l145 lab=ls_n}
C {lab_pin.sym} 20 1230 0 0 {name=l146 lab=l_nb}
C {lab_pin.sym} 20 1200 0 0 {name=l147 lab=vdrv}
T {MPlnb: 8 um lifts X_nb fast on the falling X_n (turn-on edge)} -40 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 1200 0 0 {name=MNlnb W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 1170 0 0 {name=l148 lab=l_nb}
C {lab_pin.sym} 200 1200 0 0 {name=l149 lab=ls_n}
C {lab_pin.sym} 240 1230 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 240 1200 0 0 {name=l151 lab=vss}
T {MNlnb: 2 um: X_nb falls once X_n is past mid-rail, so that the side latch flips in time for a 2 ns pulse} 180 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 1200 0 0 {name=MPlpb W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 1170 0 0 {name=l152 lab=vdrv}
C {lab_pin.sym} 420 1200 0 0 {name=l153 lab=ls_p}
C {lab_pin.sym} 460 1230 0 0 {name=l154 lab=l_pb}
C {lab_pin.sym} 460 1200 0 0 {name=l155 lab=vdrv}
T {MPlpb: X_pb only feeds the side latch} 400 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 1200 0 0 {name=MNlpb W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 1170 0 0 {name=l156 lab=l_pb}
C {lab_pin.sym} 640 1200 0 0 {name=l157 lab=ls_p}
C {lab_pin.sym} 680 1230 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 680 1200 0 0 {name=l159 lab=vss}
T {MNlpb: as MNnb, for a lighter load} 620 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 1200 0 0 {name=MPllsa W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l160 lab=vdrv}
C {lab_pin.sym} 860 1200 0 0 {name=l161 lab=l_pb}
C {lab_pin.sym} 900 1230 0 0 {name=l162 lab=l_s}
C {lab_pin.sym} 900 1200 0 0 {name=l163 lab=vdrv}
T {MPllsa: side latch, 2 um: flips within 0.2 ns of the rail} 840 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 1200 0 0 {name=MPllsb W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 0 {name=l164 lab=vdrv}
C {lab_pin.sym} 1080 1200 0 0 {name=l165 lab=l_sb}
C {lab_pin.sym} 1120 1230 0 0 {name=l166 lab=l_s}
C {lab_pin.sym} 1120 1200 0 0 {name=l167 lab=vdrv}
T {MPllsb: side latch, 2 um: flips within 0.2 ns of the rail} 1060 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 1200 0 0 {name=MNllsa W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1340 1170 0 0 {name=l168 lab=l_s}
C {lab_pin.sym} 1300 1200 0 0 {name=l169 lab=l_pb}
C {lab_pin.sym} 1340 1230 0 0 {name=l170 lab=l_lsm}
C {lab_pin.sym} 1340 1200 0 0 {name=l171 lab=vss}
T {MNllsa: side latch, 2 um: flips within 0.2 ns of the rail} 1280 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1540 1200 0 0 {name=MNllsb W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1560 1170 0 0 {name=l172 lab=l_lsm}
C {lab_pin.sym} 1520 1200 0 0 {name=l173 lab=l_sb}
C {lab_pin.sym} 1560 1230 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 1560 1200 0 0 {name=l175 lab=vss}
T {MNllsb: side latch, 2 um: flips within 0.2 ns of the rail} 1500 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 1200 0 0 {name=MPllra W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 1170 0 0 {name=l176 lab=vdrv}
C {lab_pin.sym} 1740 1200 0 0 {name=l177 lab=l_nb}
C {lab_pin.sym} 1780 1230 0 0 {name=l178 lab=l_sb}
C {lab_pin.sym} 1780 1200 0 0 {name=l179 lab=vdrv}
T {MPllra: side latch, 2 um: flips within 0.2 ns of the rail} 1720 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1980 1200 0 0 {name=MPllrb W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 0 {name=l180 lab=vdrv}
C {lab_pin.sym} 1960 1200 0 0 {name=l181 lab=l_s}
C {lab_pin.sym} 2000 1230 0 0 {name=l182 lab=l_sb}
C {lab_pin.sym} 2000 1200 0 0 {name=l183 lab=vdrv}
T {MPllrb: side latch, 2 um: flips within 0.2 ns of the rail} 1940 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 1200 0 0 {name=MNllra W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 1170 0 0 {name=l184 lab=l_sb}
C {lab_pin.sym} 2180 1200 0 0 {name=l185 lab=l_nb}
C {lab_pin.sym} 2220 1230 0 0 {name=l186 lab=l_lrm}
C {lab_pin.sym} 2220 1200 0 0 {name=l187 lab=vss}
T {MNllra: side latch, 2 um: flips within 0.2 ns of the rail} 2160 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2420 1200 0 0 {name=MNllrb W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2440 1170 0 0 {name=l188 lab=l_lrm}
C {lab_pin.sym} 2400 1200 0 0 {name=l189 lab=l_s}
C {lab_pin.sym} 2440 1230 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 2440 1200 0 0 {name=l191 lab=vss}
T {MNllrb: side latch, 2 um: flips within 0.2 ns of the rail} 2380 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1500 0 0 {name=MAl W=1.5 L=0.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.0933333 nrs=0.0933333 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l192 lab=l_reqb}
C {lab_pin.sym} -20 1500 0 0 {name=l193 lab=ls_p}
C {lab_pin.sym} 20 1530 0 0 {name=l194 lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l195 lab=vss}
T {MAl: holds X_reqb low while on; no edge uses it} -40 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 1500 0 0 {name=MBl W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0175 nrs=0.0175 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 1470 0 0 {name=l196 lab=l_reqb}
C {lab_pin.sym} 200 1500 0 0 {name=l197 lab=l_sb}
C {lab_pin.sym} 240 1530 0 0 {name=l198 lab=l_am}
C {lab_pin.sym} 240 1500 0 0 {name=l199 lab=vss}
T {MBl: turn-on pull-down, stacked: 8 um} 180 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 1500 0 0 {name=MCl W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0175 nrs=0.0175 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 1470 0 0 {name=l200 lab=l_am}
C {lab_pin.sym} 420 1500 0 0 {name=l201 lab=l_nb}
C {lab_pin.sym} 460 1530 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 460 1500 0 0 {name=l203 lab=vss}
T {MCl: turn-on pull-down, stacked: 8 um} 400 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 1500 0 0 {name=MDl W=20 L=0.5 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.007 nrs=0.007 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 1470 0 0 {name=l204 lab=vdrv}
C {lab_pin.sym} 640 1500 0 0 {name=l205 lab=ls_p}
C {lab_pin.sym} 680 1530 0 0 {name=l206 lab=l_ap}
C {lab_pin.sym} 680 1500 0 0 {name=l207 lab=vdrv}
T {MDl: turn-off pull-up, the timing edge: 20 um} 620 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 1500 0 0 {name=MEl W=16 L=0.5 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.00875 nrs=0.00875 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 1470 0 0 {name=l208 lab=l_ap}
C {lab_pin.sym} 860 1500 0 0 {name=l209 lab=l_sb}
C {lab_pin.sym} 900 1530 0 0 {name=l210 lab=l_reqb}
C {lab_pin.sym} 900 1500 0 0 {name=l211 lab=vdrv}
T {MEl: in parallel with MF under MD} 840 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 1500 0 0 {name=MFl W=16 L=0.5 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.00875 nrs=0.00875 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 1470 0 0 {name=l212 lab=l_ap}
C {lab_pin.sym} 1080 1500 0 0 {name=l213 lab=l_nb}
C {lab_pin.sym} 1120 1530 0 0 {name=l214 lab=l_reqb}
C {lab_pin.sym} 1120 1500 0 0 {name=l215 lab=vdrv}
T {MFl: in parallel with ME under MD} 1060 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1800 0 0 {name=MSTl W=48 L=0.5 nf=1 mult=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.00291667 nrs=0.00291667 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l216 lab=vdrv}
C {lab_pin.sym} -20 1800 0 0 {name=l217 lab=vbp}
C {lab_pin.sym} 20 1830 0 0 {name=l218 lab=l_stm}
C {lab_pin.sym} 20 1800 0 0 {name=l219 lab=vdrv}
T {MSTl: gate at vbp: off with the bias off; 48 um, small beside R} -40 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 1800 0 0 {name=MPenl W=48 L=0.5 nf=1 mult=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.00291667 nrs=0.00291667 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 1770 0 0 {name=l220 lab=l_stm}
C {lab_pin.sym} 200 1800 0 0 {name=l221 lab=ls_n}
C {lab_pin.sym} 240 1830 0 0 {name=l222 lab=l_enm}
C {lab_pin.sym} 240 1800 0 0 {name=l223 lab=vdrv}
T {MPenl: series pull-up, small beside R} 180 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 1800 0 0 {name=MPoel W=48 L=0.5 nf=1 mult=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.00291667 nrs=0.00291667 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 1770 0 0 {name=l224 lab=l_enm}
C {lab_pin.sym} 420 1800 0 0 {name=l225 lab=hs_on}
C {lab_pin.sym} 460 1830 0 0 {name=l226 lab=l_en}
C {lab_pin.sym} 460 1800 0 0 {name=l227 lab=vdrv}
T {MPoel: series pull-up next to X_en, as the other side's turn-off comes last} 400 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 1800 0 0 {name=MNenl W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 1770 0 0 {name=l228 lab=l_en}
C {lab_pin.sym} 640 1800 0 0 {name=l229 lab=ls_n}
C {lab_pin.sym} 680 1830 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 680 1800 0 0 {name=l231 lab=vss}
T {MNenl: resets the delay once X_n has risen} 620 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 1800 0 0 {name=Rl W=0.35 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 1770 0 0 {name=l232 lab=l_en}
C {lab_pin.sym} 880 1830 0 0 {name=l233 lab=l_rc}
C {lab_pin.sym} 860 1800 0 0 {name=l234 lab=vss}
T {Rl: res_high_po 0.35 x 1 um: the R of the delay} 840 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1800 0 0 {name=Cl model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 1770 0 0 {name=l235 lab=l_rc}
C {lab_pin.sym} 1100 1830 0 0 {name=l236 lab=vss}
T {Cl: MIM 3.2 x 3.2 um: the C of the delay} 1060 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 1800 0 0 {name=MPldn W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0175 nrs=0.0175 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1340 1770 0 0 {name=l237 lab=vdrv}
C {lab_pin.sym} 1300 1800 0 0 {name=l238 lab=l_rc}
C {lab_pin.sym} 1340 1830 0 0 {name=l239 lab=l_donb}
C {lab_pin.sym} 1340 1800 0 0 {name=l240 lab=vdrv}
T {MPldn: 8 um: with MNdn the trip sits a little under vdrv/2} 1280 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1540 1800 0 0 {name=MNldn W=12 L=0.5 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0116667 nrs=0.0116667 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1560 1770 0 0 {name=l241 lab=l_donb}
C {lab_pin.sym} 1520 1800 0 0 {name=l242 lab=l_rc}
C {lab_pin.sym} 1560 1830 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 1560 1800 0 0 {name=l244 lab=vss}
T {MNldn: 12 um: drives MO2, the output's last edge} 1500 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 1800 0 0 {name=MO5l W=48 L=0.5 nf=1 mult=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.00291667 nrs=0.00291667 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 1770 0 0 {name=l245 lab=vdrv}
C {lab_pin.sym} 1740 1800 0 0 {name=l246 lab=hs_on}
C {lab_pin.sym} 1780 1830 0 0 {name=l247 lab=l_om1}
C {lab_pin.sym} 1780 1800 0 0 {name=l248 lab=vdrv}
T {MO5l: interlock, top of the stack as it settles first: no turn-on while the other side is on} 1720 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1980 1800 0 0 {name=MO1l W=48 L=0.5 nf=1 mult=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.00291667 nrs=0.00291667 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2000 1770 0 0 {name=l249 lab=l_om1}
C {lab_pin.sym} 1960 1800 0 0 {name=l250 lab=l_reqb}
C {lab_pin.sym} 2000 1830 0 0 {name=l251 lab=l_om2}
C {lab_pin.sym} 2000 1800 0 0 {name=l252 lab=vdrv}
T {MO1l: series pull-up of three: 48 um each} 1940 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 1800 0 0 {name=MO2l W=48 L=0.5 nf=1 mult=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.00291667 nrs=0.00291667 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 1770 0 0 {name=l253 lab=l_om2}
C {lab_pin.sym} 2180 1800 0 0 {name=l254 lab=l_donb}
C {lab_pin.sym} 2220 1830 0 0 {name=l255 lab=ls_on}
C {lab_pin.sym} 2220 1800 0 0 {name=l256 lab=vdrv}
T {MO2l: next to the output, as the delay's edge comes last} 2160 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2420 1800 0 0 {name=MO3l W=12 L=0.5 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0116667 nrs=0.0116667 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2440 1770 0 0 {name=l257 lab=ls_on}
C {lab_pin.sym} 2400 1800 0 0 {name=l258 lab=l_reqb}
C {lab_pin.sym} 2440 1830 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 2440 1800 0 0 {name=l260 lab=vss}
T {MO3l: turn-off pull-down, the timing edge: 12 um} 2380 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2640 1800 0 0 {name=MO4l W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2660 1770 0 0 {name=l261 lab=ls_on}
C {lab_pin.sym} 2620 1800 0 0 {name=l262 lab=l_donb}
C {lab_pin.sym} 2660 1830 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 2660 1800 0 0 {name=l264 lab=vss}
T {MO4l: holds X_on low while the delay runs} 2600 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2860 1800 0 0 {name=MO6l W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2880 1770 0 0 {name=l265 lab=ls_on}
C {lab_pin.sym} 2840 1800 0 0 {name=l266 lab=hs_on}
C {lab_pin.sym} 2880 1830 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 2880 1800 0 0 {name=l268 lab=vss}
T {MO6l: holds X_on low while the other side is on} 2820 1850 0 0 0.2 0.2 {}
