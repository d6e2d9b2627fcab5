v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} -300 40 0 0 {name=p2 lab=gh}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vdrv}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vss}
T {buffer_hs: typed out by xschem/buffer.py, which carries the sizes; edit that script, not this file.} -300 -300 0 0 0.3 0.3 {}
T {Five stages into about 13 pF of switch_hs gate, each with a fan-out near 3, so that a 1 ns request still reaches the switch.} -300 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=MP1 W=18 L=0.5 nf=2 mult=1 ad=2.61 as=5.22 pd=18.58 ps=37.16 nrd=0.00777778 nrs=0.00777778 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdrv}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=stage1}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdrv}
T {MP1: 18 um, turn-off path, input near 50 fF} -40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MN1 W=12 L=0.5 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0116667 nrs=0.0116667 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=stage1}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {MN1: 12 um, turn-on path} -40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -100 0 0 {name=MP2 W=40 L=0.5 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.0035 nrs=0.0035 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l9 lab=vdrv}
C {lab_pin.sym} 380 -100 0 0 {name=l10 lab=stage1}
C {lab_pin.sym} 420 -70 0 0 {name=l11 lab=stage2}
C {lab_pin.sym} 420 -100 0 0 {name=l12 lab=vdrv}
T {MP2: 40 um, turn-on path} 360 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=MN2 W=50 L=0.5 nf=6 mult=1 ad=7.25 as=9.6667 pd=51.74 ps=68.9867 nrd=0.0028 nrs=0.0028 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l13 lab=stage2}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=stage1}
C {lab_pin.sym} 420 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l16 lab=vss}
T {MN2: 50 um, turn-off path, fan-out 3} 360 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -100 0 0 {name=MP3 W=160 L=0.5 nf=16 mult=1 ad=23.2 as=26.1 pd=164.64 ps=185.22 nrd=0.000875 nrs=0.000875 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l17 lab=vdrv}
C {lab_pin.sym} 780 -100 0 0 {name=l18 lab=stage2}
C {lab_pin.sym} 820 -70 0 0 {name=l19 lab=stage3}
C {lab_pin.sym} 820 -100 0 0 {name=l20 lab=vdrv}
T {MP3: 160 um, turn-off path, fan-out 3} 760 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 200 0 0 {name=MN3 W=90 L=0.5 nf=10 mult=1 ad=13.05 as=15.66 pd=92.9 ps=111.48 nrd=0.00155556 nrs=0.00155556 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l21 lab=stage3}
C {lab_pin.sym} 780 200 0 0 {name=l22 lab=stage2}
C {lab_pin.sym} 820 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l24 lab=vss}
T {MN3: 90 um, turn-on path} 760 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -100 0 0 {name=MP4A W=140 L=0.5 nf=14 mult=1 ad=20.3 as=23.2 pd=144.06 ps=164.64 nrd=0.001 nrs=0.001 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l25 lab=vdrv}
C {lab_pin.sym} 1180 -100 0 0 {name=l26 lab=stage3}
C {lab_pin.sym} 1220 -70 0 0 {name=l27 lab=stage4}
C {lab_pin.sym} 1220 -100 0 0 {name=l28 lab=vdrv}
T {MP4A: 420 um, turn-on path} 1160 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 -40 0 0 {name=MP4B W=140 L=0.5 nf=14 mult=1 ad=20.3 as=23.2 pd=144.06 ps=164.64 nrd=0.001 nrs=0.001 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 -70 0 0 {name=l29 lab=vdrv}
C {lab_pin.sym} 1240 -40 0 0 {name=l30 lab=stage3}
C {lab_pin.sym} 1280 -10 0 0 {name=l31 lab=stage4}
C {lab_pin.sym} 1280 -40 0 0 {name=l32 lab=vdrv}
T {MP4B: row 2 of 3} 1220 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 20 0 0 {name=MP4C W=140 L=0.5 nf=14 mult=1 ad=20.3 as=23.2 pd=144.06 ps=164.64 nrd=0.001 nrs=0.001 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1340 -10 0 0 {name=l33 lab=vdrv}
C {lab_pin.sym} 1300 20 0 0 {name=l34 lab=stage3}
C {lab_pin.sym} 1340 50 0 0 {name=l35 lab=stage4}
C {lab_pin.sym} 1340 20 0 0 {name=l36 lab=vdrv}
T {MP4C: row 3 of 3} 1280 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=MN4A W=200 L=0.5 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.0007 nrs=0.0007 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l37 lab=stage4}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=stage3}
C {lab_pin.sym} 1220 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l40 lab=vss}
T {MN4A: 400 um, turn-off path, fan-out 3} 1160 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 260 0 0 {name=MN4B W=200 L=0.5 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.0007 nrs=0.0007 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l41 lab=stage4}
C {lab_pin.sym} 1240 260 0 0 {name=l42 lab=stage3}
C {lab_pin.sym} 1280 290 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1280 260 0 0 {name=l44 lab=vss}
T {MN4B: row 2 of 2} 1220 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -100 0 0 {name=MP5A W=178 L=0.5 nf=22 mult=1 ad=25.81 as=28.1564 pd=184.38 ps=201.1418 nrd=0.000786517 nrs=0.000786517 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 0 {name=l45 lab=vdrv}
C {lab_pin.sym} 1580 -100 0 0 {name=l46 lab=stage4}
C {lab_pin.sym} 1620 -70 0 0 {name=l47 lab=gh}
C {lab_pin.sym} 1620 -100 0 0 {name=l48 lab=vdrv}
T {MP5A: 1602 um, lifts gh in about 0.3 ns (10-90) and holds it near vdrv while sw swings} 1560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1660 -40 0 0 {name=MP5B W=178 L=0.5 nf=22 mult=1 ad=25.81 as=28.1564 pd=184.38 ps=201.1418 nrd=0.000786517 nrs=0.000786517 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1680 -70 0 0 {name=l49 lab=vdrv}
C {lab_pin.sym} 1640 -40 0 0 {name=l50 lab=stage4}
C {lab_pin.sym} 1680 -10 0 0 {name=l51 lab=gh}
C {lab_pin.sym} 1680 -40 0 0 {name=l52 lab=vdrv}
T {MP5B: row 2 of 9} 1620 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1720 20 0 0 {name=MP5C W=178 L=0.5 nf=22 mult=1 ad=25.81 as=28.1564 pd=184.38 ps=201.1418 nrd=0.000786517 nrs=0.000786517 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1740 -10 0 0 {name=l53 lab=vdrv}
C {lab_pin.sym} 1700 20 0 0 {name=l54 lab=stage4}
C {lab_pin.sym} 1740 50 0 0 {name=l55 lab=gh}
C {lab_pin.sym} 1740 20 0 0 {name=l56 lab=vdrv}
T {MP5C: row 3 of 9} 1680 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1780 80 0 0 {name=MP5D W=178 L=0.5 nf=22 mult=1 ad=25.81 as=28.1564 pd=184.38 ps=201.1418 nrd=0.000786517 nrs=0.000786517 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1800 50 0 0 {name=l57 lab=vdrv}
C {lab_pin.sym} 1760 80 0 0 {name=l58 lab=stage4}
C {lab_pin.sym} 1800 110 0 0 {name=l59 lab=gh}
C {lab_pin.sym} 1800 80 0 0 {name=l60 lab=vdrv}
T {MP5D: row 4 of 9} 1740 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1840 140 0 0 {name=MP5E W=178 L=0.5 nf=22 mult=1 ad=25.81 as=28.1564 pd=184.38 ps=201.1418 nrd=0.000786517 nrs=0.000786517 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1860 110 0 0 {name=l61 lab=vdrv}
C {lab_pin.sym} 1820 140 0 0 {name=l62 lab=stage4}
C {lab_pin.sym} 1860 170 0 0 {name=l63 lab=gh}
C {lab_pin.sym} 1860 140 0 0 {name=l64 lab=vdrv}
T {MP5E: row 5 of 9} 1800 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 200 0 0 {name=MP5F W=178 L=0.5 nf=22 mult=1 ad=25.81 as=28.1564 pd=184.38 ps=201.1418 nrd=0.000786517 nrs=0.000786517 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 170 0 0 {name=l65 lab=vdrv}
C {lab_pin.sym} 1880 200 0 0 {name=l66 lab=stage4}
C {lab_pin.sym} 1920 230 0 0 {name=l67 lab=gh}
C {lab_pin.sym} 1920 200 0 0 {name=l68 lab=vdrv}
T {MP5F: row 6 of 9} 1860 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1960 260 0 0 {name=MP5G W=178 L=0.5 nf=22 mult=1 ad=25.81 as=28.1564 pd=184.38 ps=201.1418 nrd=0.000786517 nrs=0.000786517 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1980 230 0 0 {name=l69 lab=vdrv}
C {lab_pin.sym} 1940 260 0 0 {name=l70 lab=stage4}
C {lab_pin.sym} 1980 290 0 0 {name=l71 lab=gh}
C {lab_pin.sym} 1980 260 0 0 {name=l72 lab=vdrv}
T {MP5G: row 7 of 9} 1920 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2020 320 0 0 {name=MP5H W=178 L=0.5 nf=22 mult=1 ad=25.81 as=28.1564 pd=184.38 ps=201.1418 nrd=0.000786517 nrs=0.000786517 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2040 290 0 0 {name=l73 lab=vdrv}
C {lab_pin.sym} 2000 320 0 0 {name=l74 lab=stage4}
C {lab_pin.sym} 2040 350 0 0 {name=l75 lab=gh}
C {lab_pin.sym} 2040 320 0 0 {name=l76 lab=vdrv}
T {MP5H: row 8 of 9} 1980 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 380 0 0 {name=MP5I W=178 L=0.5 nf=22 mult=1 ad=25.81 as=28.1564 pd=184.38 ps=201.1418 nrd=0.000786517 nrs=0.000786517 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2100 350 0 0 {name=l77 lab=vdrv}
C {lab_pin.sym} 2060 380 0 0 {name=l78 lab=stage4}
C {lab_pin.sym} 2100 410 0 0 {name=l79 lab=gh}
C {lab_pin.sym} 2100 380 0 0 {name=l80 lab=vdrv}
T {MP5I: row 9 of 9} 2040 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 200 0 0 {name=MN5A W=200 L=0.5 nf=25 mult=1 ad=30.16 as=30.16 pd=215.54 ps=215.54 nrd=0.0007 nrs=0.0007 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l81 lab=gh}
C {lab_pin.sym} 1580 200 0 0 {name=l82 lab=stage4}
C {lab_pin.sym} 1620 230 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=l84 lab=vss}
T {MN5A: 800 um, drops gh, turn-on, a little slower} 1560 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 260 0 0 {name=MN5B W=200 L=0.5 nf=25 mult=1 ad=30.16 as=30.16 pd=215.54 ps=215.54 nrd=0.0007 nrs=0.0007 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1680 230 0 0 {name=l85 lab=gh}
C {lab_pin.sym} 1640 260 0 0 {name=l86 lab=stage4}
C {lab_pin.sym} 1680 290 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1680 260 0 0 {name=l88 lab=vss}
T {MN5B: row 2 of 4} 1620 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1720 320 0 0 {name=MN5C W=200 L=0.5 nf=25 mult=1 ad=30.16 as=30.16 pd=215.54 ps=215.54 nrd=0.0007 nrs=0.0007 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1740 290 0 0 {name=l89 lab=gh}
C {lab_pin.sym} 1700 320 0 0 {name=l90 lab=stage4}
C {lab_pin.sym} 1740 350 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1740 320 0 0 {name=l92 lab=vss}
T {MN5C: row 3 of 4} 1680 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1780 380 0 0 {name=MN5D W=200 L=0.5 nf=25 mult=1 ad=30.16 as=30.16 pd=215.54 ps=215.54 nrd=0.0007 nrs=0.0007 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1800 350 0 0 {name=l93 lab=gh}
C {lab_pin.sym} 1760 380 0 0 {name=l94 lab=stage4}
C {lab_pin.sym} 1800 410 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1800 380 0 0 {name=l96 lab=vss}
T {MN5D: row 4 of 4} 1740 430 0 0 0.2 0.2 {}
