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
C {lab_pin.sym} 20 -100 0 0 {name=l2 lab=vdrv}
T {MP1: 18 um, turn-off path, input near 50 fF} -40 -210 0 0 0.2 0.2 {}
N 20 -70 20 -40 {lab=stage1}
N -20 -100 -20 -160 {lab=in}
N -60 -160 -20 -160 {lab=in}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MN1 W=12 L=0.5 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0116667 nrs=0.0116667 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
T {MN1: 12 um, turn-on path} -40 290 0 0 0.2 0.2 {}
N 20 170 20 140 {lab=stage1}
N -20 200 -20 260 {lab=in}
N -60 260 -20 260 {lab=in}
N 20 -40 20 140 {lab=stage1}
N -60 -160 -60 260 {lab=in}
N -140 50 -60 50 {lab=in}
C {lab_pin.sym} -140 50 0 0 {name=l5 lab=in}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -100 0 0 {name=MP2 W=40 L=0.5 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.0035 nrs=0.0035 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l6 lab=vdrv}
C {lab_pin.sym} 320 -100 0 0 {name=l7 lab=vdrv}
T {MP2: 40 um, turn-on path} 260 -210 0 0 0.2 0.2 {}
N 320 -70 320 -40 {lab=stage2}
N 280 -100 280 -160 {lab=stage1}
N 240 -160 280 -160 {lab=stage1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 200 0 0 {name=MN2 W=50 L=0.5 nf=6 mult=1 ad=7.25 as=9.6667 pd=51.74 ps=68.9867 nrd=0.0028 nrs=0.0028 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l9 lab=vss}
T {MN2: 50 um, turn-off path, fan-out 3} 260 290 0 0 0.2 0.2 {}
N 320 170 320 140 {lab=stage2}
N 280 200 280 260 {lab=stage1}
N 240 260 280 260 {lab=stage1}
N 320 -40 320 140 {lab=stage2}
N 240 -160 240 260 {lab=stage1}
N 20 50 240 50 {lab=stage1}
C {lab_pin.sym} 20 50 0 0 {name=l10 lab=stage1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -100 0 0 {name=MP3 W=160 L=0.5 nf=16 mult=1 ad=23.2 as=26.1 pd=164.64 ps=185.22 nrd=0.000875 nrs=0.000875 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l11 lab=vdrv}
C {lab_pin.sym} 620 -100 0 0 {name=l12 lab=vdrv}
T {MP3: 160 um, turn-off path, fan-out 3} 560 -210 0 0 0.2 0.2 {}
N 620 -70 620 -40 {lab=stage3}
N 580 -100 580 -160 {lab=stage2}
N 540 -160 580 -160 {lab=stage2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 200 0 0 {name=MN3 W=90 L=0.5 nf=10 mult=1 ad=13.05 as=15.66 pd=92.9 ps=111.48 nrd=0.00155556 nrs=0.00155556 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l14 lab=vss}
T {MN3: 90 um, turn-on path} 560 290 0 0 0.2 0.2 {}
N 620 170 620 140 {lab=stage3}
N 580 200 580 260 {lab=stage2}
N 540 260 580 260 {lab=stage2}
N 620 -40 620 140 {lab=stage3}
N 540 -160 540 260 {lab=stage2}
N 320 50 540 50 {lab=stage2}
C {lab_pin.sym} 320 50 0 0 {name=l15 lab=stage2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -100 0 0 {name=MP4A W=140 L=0.5 nf=14 mult=1 ad=20.3 as=23.2 pd=144.06 ps=164.64 nrd=0.001 nrs=0.001 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l16 lab=vdrv}
C {lab_pin.sym} 920 -100 0 0 {name=l17 lab=vdrv}
T {MP4A: 420 um, turn-on path} 860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 -100 0 0 {name=MP4B W=140 L=0.5 nf=14 mult=1 ad=20.3 as=23.2 pd=144.06 ps=164.64 nrd=0.001 nrs=0.001 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1040 -130 0 0 {name=l18 lab=vdrv}
C {lab_pin.sym} 1040 -100 0 0 {name=l19 lab=vdrv}
T {MP4B: row 2 of 3} 980 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1140 -100 0 0 {name=MP4C W=140 L=0.5 nf=14 mult=1 ad=20.3 as=23.2 pd=144.06 ps=164.64 nrd=0.001 nrs=0.001 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1160 -130 0 0 {name=l20 lab=vdrv}
C {lab_pin.sym} 1160 -100 0 0 {name=l21 lab=vdrv}
T {MP4C: row 3 of 3} 1100 -210 0 0 0.2 0.2 {}
N 920 -70 920 -40 {lab=stage4}
N 880 -100 880 -160 {lab=stage3}
N 1040 -70 1040 -40 {lab=stage4}
N 1000 -100 1000 -160 {lab=stage3}
N 1160 -70 1160 -40 {lab=stage4}
N 1120 -100 1120 -160 {lab=stage3}
N 920 -40 1160 -40 {lab=stage4}
N 840 -160 1120 -160 {lab=stage3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 200 0 0 {name=MN4A W=200 L=0.5 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.0007 nrs=0.0007 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l23 lab=vss}
T {MN4A: 400 um, turn-off path, fan-out 3} 860 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 200 0 0 {name=MN4B W=200 L=0.5 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.0007 nrs=0.0007 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1040 230 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 1040 200 0 0 {name=l25 lab=vss}
T {MN4B: row 2 of 2} 980 310 0 0 0.2 0.2 {}
N 920 170 920 140 {lab=stage4}
N 880 200 880 260 {lab=stage3}
N 1040 170 1040 140 {lab=stage4}
N 1000 200 1000 260 {lab=stage3}
N 920 140 1040 140 {lab=stage4}
N 840 260 1000 260 {lab=stage3}
N 920 -40 920 140 {lab=stage4}
N 840 -160 840 260 {lab=stage3}
N 620 50 840 50 {lab=stage3}
C {lab_pin.sym} 620 50 0 0 {name=l26 lab=stage3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 -100 0 0 {name=MP5A W=178 L=0.5 nf=22 mult=1 ad=25.81 as=28.1564 pd=184.38 ps=201.1418 nrd=0.000786517 nrs=0.000786517 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 -130 0 0 {name=l27 lab=vdrv}
C {lab_pin.sym} 1460 -100 0 0 {name=l28 lab=vdrv}
T {MP5A: 1602 um, lifts gh in about 0.3 ns (10-90) and holds it near vdrv while sw swings} 1400 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 -100 0 0 {name=MP5B W=178 L=0.5 nf=22 mult=1 ad=25.81 as=28.1564 pd=184.38 ps=201.1418 nrd=0.000786517 nrs=0.000786517 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 -130 0 0 {name=l29 lab=vdrv}
C {lab_pin.sym} 1580 -100 0 0 {name=l30 lab=vdrv}
T {MP5B: row 2 of 9} 1520 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 -100 0 0 {name=MP5C W=178 L=0.5 nf=22 mult=1 ad=25.81 as=28.1564 pd=184.38 ps=201.1418 nrd=0.000786517 nrs=0.000786517 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 -130 0 0 {name=l31 lab=vdrv}
C {lab_pin.sym} 1700 -100 0 0 {name=l32 lab=vdrv}
T {MP5C: row 3 of 9} 1640 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -100 0 0 {name=MP5D W=178 L=0.5 nf=22 mult=1 ad=25.81 as=28.1564 pd=184.38 ps=201.1418 nrd=0.000786517 nrs=0.000786517 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l33 lab=vdrv}
C {lab_pin.sym} 1820 -100 0 0 {name=l34 lab=vdrv}
T {MP5D: row 4 of 9} 1760 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 -100 0 0 {name=MP5E W=178 L=0.5 nf=22 mult=1 ad=25.81 as=28.1564 pd=184.38 ps=201.1418 nrd=0.000786517 nrs=0.000786517 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1940 -130 0 0 {name=l35 lab=vdrv}
C {lab_pin.sym} 1940 -100 0 0 {name=l36 lab=vdrv}
T {MP5E: row 5 of 9} 1880 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2040 -100 0 0 {name=MP5F W=178 L=0.5 nf=22 mult=1 ad=25.81 as=28.1564 pd=184.38 ps=201.1418 nrd=0.000786517 nrs=0.000786517 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2060 -130 0 0 {name=l37 lab=vdrv}
C {lab_pin.sym} 2060 -100 0 0 {name=l38 lab=vdrv}
T {MP5F: row 6 of 9} 2000 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2160 -100 0 0 {name=MP5G W=178 L=0.5 nf=22 mult=1 ad=25.81 as=28.1564 pd=184.38 ps=201.1418 nrd=0.000786517 nrs=0.000786517 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2180 -130 0 0 {name=l39 lab=vdrv}
C {lab_pin.sym} 2180 -100 0 0 {name=l40 lab=vdrv}
T {MP5G: row 7 of 9} 2120 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2280 -100 0 0 {name=MP5H W=178 L=0.5 nf=22 mult=1 ad=25.81 as=28.1564 pd=184.38 ps=201.1418 nrd=0.000786517 nrs=0.000786517 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2300 -130 0 0 {name=l41 lab=vdrv}
C {lab_pin.sym} 2300 -100 0 0 {name=l42 lab=vdrv}
T {MP5H: row 8 of 9} 2240 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -100 0 0 {name=MP5I W=178 L=0.5 nf=22 mult=1 ad=25.81 as=28.1564 pd=184.38 ps=201.1418 nrd=0.000786517 nrs=0.000786517 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 0 {name=l43 lab=vdrv}
C {lab_pin.sym} 2420 -100 0 0 {name=l44 lab=vdrv}
T {MP5I: row 9 of 9} 2360 -210 0 0 0.2 0.2 {}
N 1460 -70 1460 -40 {lab=gh}
N 1420 -100 1420 -160 {lab=stage4}
N 1580 -70 1580 -40 {lab=gh}
N 1540 -100 1540 -160 {lab=stage4}
N 1700 -70 1700 -40 {lab=gh}
N 1660 -100 1660 -160 {lab=stage4}
N 1820 -70 1820 -40 {lab=gh}
N 1780 -100 1780 -160 {lab=stage4}
N 1940 -70 1940 -40 {lab=gh}
N 1900 -100 1900 -160 {lab=stage4}
N 2060 -70 2060 -40 {lab=gh}
N 2020 -100 2020 -160 {lab=stage4}
N 2180 -70 2180 -40 {lab=gh}
N 2140 -100 2140 -160 {lab=stage4}
N 2300 -70 2300 -40 {lab=gh}
N 2260 -100 2260 -160 {lab=stage4}
N 2420 -70 2420 -40 {lab=gh}
N 2380 -100 2380 -160 {lab=stage4}
N 1460 -40 2420 -40 {lab=gh}
N 1380 -160 2380 -160 {lab=stage4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 200 0 0 {name=MN5A W=200 L=0.5 nf=25 mult=1 ad=30.16 as=30.16 pd=215.54 ps=215.54 nrd=0.0007 nrs=0.0007 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 230 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1460 200 0 0 {name=l46 lab=vss}
T {MN5A: 800 um, drops gh, turn-on, a little slower} 1400 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 200 0 0 {name=MN5B W=200 L=0.5 nf=25 mult=1 ad=30.16 as=30.16 pd=215.54 ps=215.54 nrd=0.0007 nrs=0.0007 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=l48 lab=vss}
T {MN5B: row 2 of 4} 1520 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 200 0 0 {name=MN5C W=200 L=0.5 nf=25 mult=1 ad=30.16 as=30.16 pd=215.54 ps=215.54 nrd=0.0007 nrs=0.0007 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 230 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1700 200 0 0 {name=l50 lab=vss}
T {MN5C: row 3 of 4} 1640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 200 0 0 {name=MN5D W=200 L=0.5 nf=25 mult=1 ad=30.16 as=30.16 pd=215.54 ps=215.54 nrd=0.0007 nrs=0.0007 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l52 lab=vss}
T {MN5D: row 4 of 4} 1760 310 0 0 0.2 0.2 {}
N 1460 170 1460 140 {lab=gh}
N 1420 200 1420 260 {lab=stage4}
N 1580 170 1580 140 {lab=gh}
N 1540 200 1540 260 {lab=stage4}
N 1700 170 1700 140 {lab=gh}
N 1660 200 1660 260 {lab=stage4}
N 1820 170 1820 140 {lab=gh}
N 1780 200 1780 260 {lab=stage4}
N 1460 140 1820 140 {lab=gh}
N 1380 260 1780 260 {lab=stage4}
N 1460 -40 1460 140 {lab=gh}
N 1380 -160 1380 260 {lab=stage4}
N 920 50 1380 50 {lab=stage4}
C {lab_pin.sym} 920 50 0 0 {name=l53 lab=stage4}
N 1460 50 2540 50 {lab=gh}
C {lab_pin.sym} 2540 50 0 0 {name=l54 lab=gh}
