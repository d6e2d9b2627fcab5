v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=pwm}
C {ipin.sym} -400 40 0 0 {name=p2 lab=run}
C {opin.sym} -400 80 0 0 {name=p3 lab=hs_p}
C {opin.sym} -400 120 0 0 {name=p4 lab=hs_n}
C {opin.sym} -400 160 0 0 {name=p5 lab=ls_p}
C {opin.sym} -400 200 0 0 {name=p6 lab=ls_n}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdrv}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
T {level_shifter: vdd-domain request logic + two identical cross-coupled latch channels on vdrv.
hs_req = pwm.run (hs_rq), ls_req = !pwm.run (ls_rq). Stage 1 inverters, stage 2 NOR/NAND,
stage 3 inverters: both channels see the same inversion count from pwm on each edge.
Each pull-down: thin nfet_01v8 (W*L = 20 um2) under nfet_g5v0d10v5 cascode (gate vdd, 20 um2);
the cascode keeps the thin drain below vdd - Vth; a MIM on each thin drain damps the gate-drain kick
when the input rises (else ~vdd+0.2 V at ff). Latch PMOS weakened by length (LL).
Room left for a vdd-absent hold (not built).} -400 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP1a W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=pwm}
C {lab_pin.sym} 20 330 0 0 {name=l3 lab=pwm_b}
C {lab_pin.sym} 20 300 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MN1a W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l5 lab=pwm_b}
C {lab_pin.sym} 180 300 0 0 {name=l6 lab=pwm}
C {lab_pin.sym} 220 330 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MP1b W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l10 lab=run}
C {lab_pin.sym} 420 330 0 0 {name=l11 lab=run_b}
C {lab_pin.sym} 420 300 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MN1b W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l13 lab=run_b}
C {lab_pin.sym} 580 300 0 0 {name=l14 lab=run}
C {lab_pin.sym} 620 330 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MP2a W=16 L=0.15 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l18 lab=run_b}
C {lab_pin.sym} 820 330 0 0 {name=l19 lab=n2a}
C {lab_pin.sym} 820 300 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MP2b W=16 L=0.15 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l21 lab=n2a}
C {lab_pin.sym} 980 300 0 0 {name=l22 lab=pwm_b}
C {lab_pin.sym} 1020 330 0 0 {name=l23 lab=hs_rq}
C {lab_pin.sym} 1020 300 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MN2a W=5 L=0.15 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l25 lab=hs_rq}
C {lab_pin.sym} 1180 300 0 0 {name=l26 lab=pwm_b}
C {lab_pin.sym} 1220 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MN2b W=5 L=0.15 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l29 lab=hs_rq}
C {lab_pin.sym} 1380 300 0 0 {name=l30 lab=run_b}
C {lab_pin.sym} 1420 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1420 300 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MP2c W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1580 300 0 0 {name=l34 lab=pwm_b}
C {lab_pin.sym} 1620 330 0 0 {name=l35 lab=ls_rqb}
C {lab_pin.sym} 1620 300 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MP2d W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1780 300 0 0 {name=l38 lab=run}
C {lab_pin.sym} 1820 330 0 0 {name=l39 lab=ls_rqb}
C {lab_pin.sym} 1820 300 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MN2c W=6 L=0.15 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l41 lab=ls_rqb}
C {lab_pin.sym} 1980 300 0 0 {name=l42 lab=pwm_b}
C {lab_pin.sym} 2020 330 0 0 {name=l43 lab=n2c}
C {lab_pin.sym} 2020 300 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=MN2d W=6 L=0.15 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 270 0 0 {name=l45 lab=n2c}
C {lab_pin.sym} 2180 300 0 0 {name=l46 lab=run}
C {lab_pin.sym} 2220 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2220 300 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 550 0 0 {name=MP3a W=16 L=0.15 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 520 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 550 0 0 {name=l50 lab=hs_rq}
C {lab_pin.sym} 20 580 0 0 {name=l51 lab=hs_rqb}
C {lab_pin.sym} 20 550 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 550 0 0 {name=MN3a W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 520 0 0 {name=l53 lab=hs_rqb}
C {lab_pin.sym} 180 550 0 0 {name=l54 lab=hs_rq}
C {lab_pin.sym} 220 580 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 220 550 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 550 0 0 {name=MP3b W=16 L=0.15 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 520 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 380 550 0 0 {name=l58 lab=ls_rqb}
C {lab_pin.sym} 420 580 0 0 {name=l59 lab=ls_rq}
C {lab_pin.sym} 420 550 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 550 0 0 {name=MN3b W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 520 0 0 {name=l61 lab=ls_rq}
C {lab_pin.sym} 580 550 0 0 {name=l62 lab=ls_rqb}
C {lab_pin.sym} 620 580 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 620 550 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 550 0 0 {name=MLhp W=8 L=0.6 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0175 nrs=0.0175 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 520 0 0 {name=l65 lab=vdrv}
C {lab_pin.sym} 780 550 0 0 {name=l66 lab=hs_n}
C {lab_pin.sym} 820 580 0 0 {name=l67 lab=hs_p}
C {lab_pin.sym} 820 550 0 0 {name=l68 lab=vdrv}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 550 0 0 {name=MChp W=40.0 L=0.5 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0035 nrs=0.0035 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 520 0 0 {name=l69 lab=hs_p}
C {lab_pin.sym} 980 550 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1020 580 0 0 {name=l71 lab=xhp}
C {lab_pin.sym} 1020 550 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 550 0 0 {name=MIhp W=40.0 L=0.5 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 520 0 0 {name=l73 lab=xhp}
C {lab_pin.sym} 1180 550 0 0 {name=l74 lab=hs_rqb}
C {lab_pin.sym} 1220 580 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1220 550 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 550 0 0 {name=CXhp model=cap_mim_m3_1 W=6.0 L=6.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 520 0 0 {name=l77 lab=xhp}
C {lab_pin.sym} 1400 580 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 550 0 0 {name=MLhn W=8 L=0.6 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0175 nrs=0.0175 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 520 0 0 {name=l79 lab=vdrv}
C {lab_pin.sym} 1580 550 0 0 {name=l80 lab=hs_p}
C {lab_pin.sym} 1620 580 0 0 {name=l81 lab=hs_n}
C {lab_pin.sym} 1620 550 0 0 {name=l82 lab=vdrv}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 550 0 0 {name=MChn W=40.0 L=0.5 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0035 nrs=0.0035 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 520 0 0 {name=l83 lab=hs_n}
C {lab_pin.sym} 1780 550 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 1820 580 0 0 {name=l85 lab=xhn}
C {lab_pin.sym} 1820 550 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 550 0 0 {name=MIhn W=40.0 L=0.5 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 520 0 0 {name=l87 lab=xhn}
C {lab_pin.sym} 1980 550 0 0 {name=l88 lab=hs_rq}
C {lab_pin.sym} 2020 580 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 2020 550 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 550 0 0 {name=CXhn model=cap_mim_m3_1 W=6.0 L=6.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 520 0 0 {name=l91 lab=xhn}
C {lab_pin.sym} 2200 580 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=MLlp W=8 L=0.6 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0175 nrs=0.0175 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l93 lab=vdrv}
C {lab_pin.sym} -20 800 0 0 {name=l94 lab=ls_n}
C {lab_pin.sym} 20 830 0 0 {name=l95 lab=ls_p}
C {lab_pin.sym} 20 800 0 0 {name=l96 lab=vdrv}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 800 0 0 {name=MClp W=40.0 L=0.5 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0035 nrs=0.0035 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l97 lab=ls_p}
C {lab_pin.sym} 180 800 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 220 830 0 0 {name=l99 lab=xlp}
C {lab_pin.sym} 220 800 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MIlp W=40.0 L=0.5 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l101 lab=xlp}
C {lab_pin.sym} 380 800 0 0 {name=l102 lab=ls_rqb}
C {lab_pin.sym} 420 830 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 800 0 0 {name=CXlp model=cap_mim_m3_1 W=6.0 L=6.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l105 lab=xlp}
C {lab_pin.sym} 600 830 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 800 0 0 {name=MLln W=8 L=0.6 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0175 nrs=0.0175 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l107 lab=vdrv}
C {lab_pin.sym} 780 800 0 0 {name=l108 lab=ls_p}
C {lab_pin.sym} 820 830 0 0 {name=l109 lab=ls_n}
C {lab_pin.sym} 820 800 0 0 {name=l110 lab=vdrv}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 800 0 0 {name=MCln W=40.0 L=0.5 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0035 nrs=0.0035 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l111 lab=ls_n}
C {lab_pin.sym} 980 800 0 0 {name=l112 lab=vdd}
C {lab_pin.sym} 1020 830 0 0 {name=l113 lab=xln}
C {lab_pin.sym} 1020 800 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MIln W=40.0 L=0.5 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l115 lab=xln}
C {lab_pin.sym} 1180 800 0 0 {name=l116 lab=ls_rq}
C {lab_pin.sym} 1220 830 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 800 0 0 {name=CXln model=cap_mim_m3_1 W=6.0 L=6.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 770 0 0 {name=l119 lab=xln}
C {lab_pin.sym} 1400 830 0 0 {name=l120 lab=vss}
