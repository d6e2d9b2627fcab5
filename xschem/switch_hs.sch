v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {High-side switch} -120 -260 0 0 0.5 0.5 {}
T {Ten shared-drain PMOS blocks, 10 mm in all for 0.7 ohm at typical (vsg 3.3 V).
Each block is 100 fingers of 10 um with the drain strips in the middle, so sw
sees 50 drain strips per block and the source strips take the outer ends.
nrd and nrs are the model's own default (0.14/W). The kit's drift resistance
scales with them, and 0.29/W would add 0.1 ohm that the model was not fitted with.} -120 -200 0 0 0.25 0.25 {}
C {ipin.sym} -100 0 0 0 {name=p1 lab=gh}
C {iopin.sym} -100 60 0 1 {name=p2 lab=sw}
C {iopin.sym} -100 100 0 1 {name=p3 lab=vin}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 0 0 0 {name=M[9:0]
W=1000
L=0.5
nf=100
mult=1
ad=145
as=147.9
pd=1029
ps=1049.58
nrd=0.00014
nrs=0.00014
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=vin}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=gh}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=sw}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vin}
