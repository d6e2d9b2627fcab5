v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Level shifter} -400 -400 0 0 0.5 0.5 {}
T {Two identical channels. Each rail falls through a thin input device under a g5v0d10v5 cascode whose gate is at vdd.
A channel's complement rail (hs_n, ls_n) falls on a rising request and its true rail (hs_p, ls_p) on a falling one.
The rising request passes pwm_b and a gate, the falling request one gate driven by pwm, so both edges arrive together.
While vdd is absent, hold rises with vdrv and MHh, MHl pull both true rails low, so both channels read off.} -400 -340 0 0 0.25 0.25 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=pwm}
C {ipin.sym} -400 40 0 0 {name=p2 lab=run}
C {opin.sym} -400 80 0 0 {name=p3 lab=hs_p}
C {opin.sym} -400 120 0 0 {name=p4 lab=hs_n}
C {opin.sym} -400 160 0 0 {name=p5 lab=ls_p}
C {opin.sym} -400 200 0 0 {name=p6 lab=ls_n}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdrv}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP1a W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=pwm}
C {lab_pin.sym} 20 330 0 0 {name=l3 lab=pwm_b}
C {lab_pin.sym} 20 300 0 0 {name=l4 lab=vdd}
T {MP1a: 8 um, turns MIhn and MIlp off early in a falling request} -40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN1a W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l5 lab=pwm_b}
C {lab_pin.sym} 380 300 0 0 {name=l6 lab=pwm}
C {lab_pin.sym} 420 330 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l8 lab=vss}
T {MN1a: 8 um, the one stage that the rising request has more, against about 30 fF of wire on pwm_b in the drawn core} 360 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MP1b W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l10 lab=run}
C {lab_pin.sym} 820 330 0 0 {name=l11 lab=run_b}
C {lab_pin.sym} 820 300 0 0 {name=l12 lab=vdd}
T {MP1b: 1 um, run is static while running} 760 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MN1b W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l13 lab=run_b}
C {lab_pin.sym} 1180 300 0 0 {name=l14 lab=run}
C {lab_pin.sym} 1220 330 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l16 lab=vss}
T {MN1b: 1 um, as MP1b} 1160 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MP2a W=16 L=0.15 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1580 300 0 0 {name=l18 lab=run_b}
C {lab_pin.sym} 1620 330 0 0 {name=l19 lab=n2a}
C {lab_pin.sym} 1620 300 0 0 {name=l20 lab=vdd}
T {MP2a: 16 um in series with MP2b, on top as run_b is static} 1560 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MP2b W=16 L=0.15 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l21 lab=n2a}
C {lab_pin.sym} 1980 300 0 0 {name=l22 lab=pwm_b}
C {lab_pin.sym} 2020 330 0 0 {name=l23 lab=hs_rq}
C {lab_pin.sym} 2020 300 0 0 {name=l24 lab=vdd}
T {MP2b: 16 um, hs_rq rises into the 190 fF gate of MIhn} 1960 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MN2a W=5 L=0.15 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l25 lab=hs_rq}
C {lab_pin.sym} 2380 300 0 0 {name=l26 lab=pwm_b}
C {lab_pin.sym} 2420 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 2420 300 0 0 {name=l28 lab=vss}
T {MN2a: 5 um, hs_rq falls on no timing edge} 2360 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=MN2b W=5 L=0.15 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l29 lab=hs_rq}
C {lab_pin.sym} 2780 300 0 0 {name=l30 lab=run_b}
C {lab_pin.sym} 2820 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2820 300 0 0 {name=l32 lab=vss}
T {MN2b: 5 um, holds hs_rq low while run is low} 2760 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 300 0 0 {name=MP2c W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 3180 300 0 0 {name=l34 lab=pwm_b}
C {lab_pin.sym} 3220 330 0 0 {name=l35 lab=ls_rqb}
C {lab_pin.sym} 3220 300 0 0 {name=l36 lab=vdd}
T {MP2c: 8 um, ls_rqb rises into MIlp as hs_rq into MIhn} 3160 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 300 0 0 {name=MP2d W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 270 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 3580 300 0 0 {name=l38 lab=run}
C {lab_pin.sym} 3620 330 0 0 {name=l39 lab=ls_rqb}
C {lab_pin.sym} 3620 300 0 0 {name=l40 lab=vdd}
T {MP2d: 8 um, turns ls off as fast when run falls} 3560 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 300 0 0 {name=MN2c W=6 L=0.15 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 270 0 0 {name=l41 lab=ls_rqb}
C {lab_pin.sym} 3980 300 0 0 {name=l42 lab=pwm_b}
C {lab_pin.sym} 4020 330 0 0 {name=l43 lab=n2c}
C {lab_pin.sym} 4020 300 0 0 {name=l44 lab=vss}
T {MN2c: 6 um in series with MN2d, no timing edge} 3960 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 300 0 0 {name=MN2d W=6 L=0.15 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 270 0 0 {name=l45 lab=n2c}
C {lab_pin.sym} 4380 300 0 0 {name=l46 lab=run}
C {lab_pin.sym} 4420 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 4420 300 0 0 {name=l48 lab=vss}
T {MN2d: 6 um, as MN2c} 4360 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MP3a W=7 L=0.15 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414286 nrs=0.0414286 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l50 lab=pwm}
C {lab_pin.sym} 20 730 0 0 {name=l51 lab=hs_rqb}
C {lab_pin.sym} 20 700 0 0 {name=l52 lab=vdd}
T {MP3a: 7 um, a little weaker than MP2c, because pwm drives it with no inverter before it} -40 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=MP3b W=7 L=0.15 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414286 nrs=0.0414286 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 380 700 0 0 {name=l54 lab=run}
C {lab_pin.sym} 420 730 0 0 {name=l55 lab=hs_rqb}
C {lab_pin.sym} 420 700 0 0 {name=l56 lab=vdd}
T {MP3b: 7 um, turns hs off as fast when run falls} 360 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=MN3a W=6 L=0.15 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l57 lab=hs_rqb}
C {lab_pin.sym} 780 700 0 0 {name=l58 lab=pwm}
C {lab_pin.sym} 820 730 0 0 {name=l59 lab=n3a}
C {lab_pin.sym} 820 700 0 0 {name=l60 lab=vss}
T {MN3a: 6 um in series with MN3b, no timing edge} 760 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MN3b W=6 L=0.15 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l61 lab=n3a}
C {lab_pin.sym} 1180 700 0 0 {name=l62 lab=run}
C {lab_pin.sym} 1220 730 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 700 0 0 {name=l64 lab=vss}
T {MN3b: 6 um, as MN3a} 1160 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 700 0 0 {name=MP3c W=14 L=0.15 nf=1 mult=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0.0207143 nrs=0.0207143 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1580 700 0 0 {name=l66 lab=run_b}
C {lab_pin.sym} 1620 730 0 0 {name=l67 lab=n3c}
C {lab_pin.sym} 1620 700 0 0 {name=l68 lab=vdd}
T {MP3c: 14 um in series with MP3d, on top as run_b is static} 1560 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 700 0 0 {name=MP3d W=14 L=0.15 nf=1 mult=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0.0207143 nrs=0.0207143 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 670 0 0 {name=l69 lab=n3c}
C {lab_pin.sym} 1980 700 0 0 {name=l70 lab=pwm}
C {lab_pin.sym} 2020 730 0 0 {name=l71 lab=ls_rq}
C {lab_pin.sym} 2020 700 0 0 {name=l72 lab=vdd}
T {MP3d: 14 um, a little weaker than MP2b, as MP3a against MP2c} 1960 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 700 0 0 {name=MN3c W=5 L=0.15 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 670 0 0 {name=l73 lab=ls_rq}
C {lab_pin.sym} 2380 700 0 0 {name=l74 lab=pwm}
C {lab_pin.sym} 2420 730 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 2420 700 0 0 {name=l76 lab=vss}
T {MN3c: 5 um, ls_rq falls on no timing edge} 2360 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 700 0 0 {name=MN3d W=5 L=0.15 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 670 0 0 {name=l77 lab=ls_rq}
C {lab_pin.sym} 2780 700 0 0 {name=l78 lab=run_b}
C {lab_pin.sym} 2820 730 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2820 700 0 0 {name=l80 lab=vss}
T {MN3d: 5 um, holds ls_rq low while run is low} 2760 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1100 0 0 {name=MLhp W=8 L=0.7 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0175 nrs=0.0175 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l81 lab=vdrv}
C {lab_pin.sym} -20 1100 0 0 {name=l82 lab=hs_n}
C {lab_pin.sym} 20 1130 0 0 {name=l83 lab=hs_p}
C {lab_pin.sym} 20 1100 0 0 {name=l84 lab=vdrv}
T {MLhp: 8/0.7, weakened by length so that the stack below carries 2.2 times its current at vdrv/2 (ss, -40 C, vdd 1.62 V, vdrv 3.6 V)} -40 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1100 0 0 {name=MChp W=40 L=0.5 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0035 nrs=0.0035 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l85 lab=hs_p}
C {lab_pin.sym} 380 1100 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 420 1130 0 0 {name=l87 lab=xhp}
C {lab_pin.sym} 420 1100 0 0 {name=l88 lab=vss}
T {MChp: 40/0.5, 20 um2 for matching, sets the pull-down current and keeps xhp under vdd} 360 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=MIhp W=40 L=0.5 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1070 0 0 {name=l89 lab=xhp}
C {lab_pin.sym} 780 1100 0 0 {name=l90 lab=hs_rqb}
C {lab_pin.sym} 820 1130 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 820 1100 0 0 {name=l92 lab=vss}
T {MIhp: 40/0.5, 20 um2 for matching, in triode under MChp} 760 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1100 0 0 {name=CXhp model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1070 0 0 {name=l93 lab=xhp}
C {lab_pin.sym} 1200 1130 0 0 {name=l94 lab=vss}
T {CXhp: MIM 6 x 6 um, without it the gate-drain kick lifts xhp to about vdd + 0.2 V at ff} 1160 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1100 0 0 {name=MHh W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 0 {name=l95 lab=hs_p}
C {lab_pin.sym} 1580 1100 0 0 {name=l96 lab=hold}
C {lab_pin.sym} 1620 1130 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 1620 1100 0 0 {name=l98 lab=vss}
T {MHh: 4/0.5, overpowers MLhp about twofold, so hs turns off while vdd is absent} 1560 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1100 0 0 {name=MLhn W=8 L=0.7 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0175 nrs=0.0175 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 0 {name=l99 lab=vdrv}
C {lab_pin.sym} 1980 1100 0 0 {name=l100 lab=hs_p}
C {lab_pin.sym} 2020 1130 0 0 {name=l101 lab=hs_n}
C {lab_pin.sym} 2020 1100 0 0 {name=l102 lab=vdrv}
T {MLhn: 8/0.7, as MLhp} 1960 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 1100 0 0 {name=MChn W=40 L=0.5 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0035 nrs=0.0035 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 0 {name=l103 lab=hs_n}
C {lab_pin.sym} 2380 1100 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 2420 1130 0 0 {name=l105 lab=xhn}
C {lab_pin.sym} 2420 1100 0 0 {name=l106 lab=vss}
T {MChn: 40/0.5, as MChp} 2360 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1100 0 0 {name=MIhn W=40 L=0.5 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1070 0 0 {name=l107 lab=xhn}
C {lab_pin.sym} 2780 1100 0 0 {name=l108 lab=hs_rq}
C {lab_pin.sym} 2820 1130 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 2820 1100 0 0 {name=l110 lab=vss}
T {MIhn: 40/0.5, as MIhp} 2760 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 1100 0 0 {name=CXhn model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 1070 0 0 {name=l111 lab=xhn}
C {lab_pin.sym} 3200 1130 0 0 {name=l112 lab=vss}
T {CXhn: MIM 6 x 6 um, as CXhp} 3160 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 1100 0 0 {name=MDh W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 1070 0 0 {name=l113 lab=hs_n}
C {lab_pin.sym} 3580 1100 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 3620 1130 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 3620 1100 0 0 {name=l116 lab=vss}
T {MDh: 4/0.5, never on, gives hs_n the load that MHh gives hs_p} 3560 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1500 0 0 {name=MLlp W=8 L=0.7 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0175 nrs=0.0175 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l117 lab=vdrv}
C {lab_pin.sym} -20 1500 0 0 {name=l118 lab=ls_n}
C {lab_pin.sym} 20 1530 0 0 {name=l119 lab=ls_p}
C {lab_pin.sym} 20 1500 0 0 {name=l120 lab=vdrv}
T {MLlp: 8/0.7, as MLhp} -40 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1500 0 0 {name=MClp W=40 L=0.5 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0035 nrs=0.0035 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l121 lab=ls_p}
C {lab_pin.sym} 380 1500 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 420 1530 0 0 {name=l123 lab=xlp}
C {lab_pin.sym} 420 1500 0 0 {name=l124 lab=vss}
T {MClp: 40/0.5, as MChp} 360 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MIlp W=40 L=0.5 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l125 lab=xlp}
C {lab_pin.sym} 780 1500 0 0 {name=l126 lab=ls_rqb}
C {lab_pin.sym} 820 1530 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 820 1500 0 0 {name=l128 lab=vss}
T {MIlp: 40/0.5, as MIhp} 760 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1500 0 0 {name=CXlp model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=l129 lab=xlp}
C {lab_pin.sym} 1200 1530 0 0 {name=l130 lab=vss}
T {CXlp: MIM 6 x 6 um, as CXhp} 1160 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1500 0 0 {name=MHl W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l131 lab=ls_p}
C {lab_pin.sym} 1580 1500 0 0 {name=l132 lab=hold}
C {lab_pin.sym} 1620 1530 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 1620 1500 0 0 {name=l134 lab=vss}
T {MHl: 4/0.5, as MHh} 1560 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1500 0 0 {name=MLln W=8 L=0.7 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0175 nrs=0.0175 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 0 {name=l135 lab=vdrv}
C {lab_pin.sym} 1980 1500 0 0 {name=l136 lab=ls_p}
C {lab_pin.sym} 2020 1530 0 0 {name=l137 lab=ls_n}
C {lab_pin.sym} 2020 1500 0 0 {name=l138 lab=vdrv}
T {MLln: 8/0.7, as MLhp} 1960 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 1500 0 0 {name=MCln W=40 L=0.5 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0035 nrs=0.0035 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 0 {name=l139 lab=ls_n}
C {lab_pin.sym} 2380 1500 0 0 {name=l140 lab=vdd}
C {lab_pin.sym} 2420 1530 0 0 {name=l141 lab=xln}
C {lab_pin.sym} 2420 1500 0 0 {name=l142 lab=vss}
T {MCln: 40/0.5, as MChp} 2360 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1500 0 0 {name=MIln W=40 L=0.5 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 0 {name=l143 lab=xln}
C {lab_pin.sym} 2780 1500 0 0 {name=l144 lab=ls_rq}
C {lab_pin.sym} 2820 1530 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 2820 1500 0 0 {name=l146 lab=vss}
T {MIln: 40/0.5, as MIhp} 2760 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 1500 0 0 {name=CXln model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 1470 0 0 {name=l147 lab=xln}
C {lab_pin.sym} 3200 1530 0 0 {name=l148 lab=vss}
T {CXln: MIM 6 x 6 um, as CXhp} 3160 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 1500 0 0 {name=MDl W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 1470 0 0 {name=l149 lab=ls_n}
C {lab_pin.sym} 3580 1500 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 3620 1530 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 3620 1500 0 0 {name=l152 lab=vss}
T {MDl: 4/0.5, as MDh} 3560 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1900 0 0 {name=MS W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l153 lab=hold}
C {lab_pin.sym} -20 1900 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 20 1930 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 20 1900 0 0 {name=l156 lab=vss}
T {MS: 2/1, pulls hold under 0.3 V once vdd passes 0.9 to 1.1 V, well above the thin threshold and below 1.62 V} -40 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1900 0 0 {name=MR W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1870 0 0 {name=l157 lab=vdrv}
C {lab_pin.sym} 380 1900 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 420 1930 0 0 {name=l159 lab=hold}
C {lab_pin.sym} 420 1900 0 0 {name=l160 lab=vdrv}
T {MR: 0.42/20 with its gate at vdd, under 0.25 uA once vdd is up and 1.6 uA at most while vdd passes the trip} 360 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1900 0 0 {name=CHh model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1870 0 0 {name=l161 lab=hold}
C {lab_pin.sym} 800 1930 0 0 {name=l162 lab=vdrv}
T {CHh: MIM 8 x 8 um, lifts hold with a fast vdrv ramp, which MR is too weak to follow below about 1.4 V.
With CHl it must keep hold above 0.8 vdrv against about 45 fF of drawn load, or both sides start on} 760 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1900 0 0 {name=CHl model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1870 0 0 {name=l163 lab=hold}
C {lab_pin.sym} 1600 1930 0 0 {name=l164 lab=vdrv}
T {CHl: MIM 8 x 8 um, as CHh, at the other end of the MIM row} 1560 1950 0 0 0.2 0.2 {}
