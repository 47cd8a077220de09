v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=rst_n}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=ck}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=n[2]}
C {devices/ipin.sym} -400 240 0 0 {name=p6 lab=n[1]}
C {devices/ipin.sym} -400 280 0 0 {name=p7 lab=n[0]}
C {devices/opin.sym} -400 320 0 0 {name=p8 lab=fb}
T {prescaler flip-flop 1, clocked nand input} -20 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=MP1A1
L=0.15
W=1.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 0 {name=l1 lab=n11}
C {devices/lab_pin.sym} -20 60 0 0 {name=l2 lab=qb1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 60 0 0 {name=l4 lab=vdd}
T {nand of qb1 and x, transparent while ck is low} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MP1B1
L=0.15
W=1.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 0 {name=l5 lab=n11}
C {devices/lab_pin.sym} -20 220 0 0 {name=l6 lab=x}
C {devices/lab_pin.sym} 20 190 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 220 0 0 {name=l8 lab=vdd}
T {nand of qb1 and x, transparent while ck is low} 60 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 380 0 0 {name=MP1C1
L=0.15
W=1.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l9 lab=a1}
C {devices/lab_pin.sym} -20 380 0 0 {name=l10 lab=ck}
C {devices/lab_pin.sym} 20 350 0 0 {name=l11 lab=n11}
C {devices/lab_pin.sym} 20 380 0 0 {name=l12 lab=vdd}
T {series clock pfet, 1.5x width} 60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 540 0 0 {name=MN1A1
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 0 {name=l13 lab=a1}
C {devices/lab_pin.sym} -20 540 0 0 {name=l14 lab=qb1}
C {devices/lab_pin.sym} 20 570 0 0 {name=l15 lab=m11}
C {devices/lab_pin.sym} 20 540 0 0 {name=l16 lab=vss}
T {pull-down stack of two, half the pfet drive is enough} 60 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MN1B1
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l17 lab=m11}
C {devices/lab_pin.sym} -20 700 0 0 {name=l18 lab=x}
C {devices/lab_pin.sym} 20 730 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 700 0 0 {name=l20 lab=vss}
T {pull-down stack of two, half the pfet drive is enough} 60 690 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 860 0 0 {name=Cw_a1
m=1
value=2f}
C {devices/lab_pin.sym} 0 830 0 0 {name=l21 lab=a1}
C {devices/lab_pin.sym} 0 890 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1020 0 0 {name=MP21
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l23 lab=b1}
C {devices/lab_pin.sym} -20 1020 0 0 {name=l24 lab=ck}
C {devices/lab_pin.sym} 20 990 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 20 1020 0 0 {name=l26 lab=vdd}
T {precharge only, the stack below sets the speed} 60 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1180 0 0 {name=MN2A1
L=0.15
W=1.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l27 lab=b1}
C {devices/lab_pin.sym} -20 1180 0 0 {name=l28 lab=a1}
C {devices/lab_pin.sym} 20 1210 0 0 {name=l29 lab=m21}
C {devices/lab_pin.sym} 20 1180 0 0 {name=l30 lab=vss}
T {stage 2 and 3 stacks sized for 1 GHz at ss} 60 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1340 0 0 {name=MN2B1
L=0.15
W=1.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l31 lab=m21}
C {devices/lab_pin.sym} -20 1340 0 0 {name=l32 lab=ck}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 20 1340 0 0 {name=l34 lab=vss}
T {stack of two, 1.5x width} 60 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MP31
L=0.15
W=1.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l35 lab=qb1}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l36 lab=b1}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l38 lab=vdd}
T {qb1 dips low on edges where it stays high, so the counter takes q2} 60 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1660 0 0 {name=MN3A1
L=0.15
W=1.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l39 lab=qb1}
C {devices/lab_pin.sym} -20 1660 0 0 {name=l40 lab=b1}
C {devices/lab_pin.sym} 20 1690 0 0 {name=l41 lab=m31}
C {devices/lab_pin.sym} 20 1660 0 0 {name=l42 lab=vss}
T {stack of two, 1.5x width} 60 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MN3B1
L=0.15
W=1.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l43 lab=m31}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l44 lab=ck}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 20 1820 0 0 {name=l46 lab=vss}
T {stack of two, 1.5x width} 60 1810 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1980 0 0 {name=Cw_b1
m=1
value=2f}
C {devices/lab_pin.sym} 0 1950 0 0 {name=l47 lab=b1}
C {devices/lab_pin.sym} 0 2010 0 0 {name=l48 lab=vss}
C {devices/capa.sym} 0 2140 0 0 {name=Cw_qb1
m=1
value=4f}
C {devices/lab_pin.sym} 0 2110 0 0 {name=l49 lab=qb1}
C {devices/lab_pin.sym} 0 2170 0 0 {name=l50 lab=vss}
T {prescaler flip-flop 2} 880 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 60 0 0 {name=MP1A2
L=0.15
W=1.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 90 0 0 {name=l51 lab=n12}
C {devices/lab_pin.sym} 880 60 0 0 {name=l52 lab=qb1}
C {devices/lab_pin.sym} 920 30 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 920 60 0 0 {name=l54 lab=vdd}
T {same input stage as flip-flop 1} 960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 220 0 0 {name=MP1C2
L=0.15
W=1.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 250 0 0 {name=l55 lab=a2}
C {devices/lab_pin.sym} 880 220 0 0 {name=l56 lab=ck}
C {devices/lab_pin.sym} 920 190 0 0 {name=l57 lab=n12}
C {devices/lab_pin.sym} 920 220 0 0 {name=l58 lab=vdd}
T {same input stage as flip-flop 1} 960 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 380 0 0 {name=MN1A2
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 350 0 0 {name=l59 lab=a2}
C {devices/lab_pin.sym} 880 380 0 0 {name=l60 lab=qb1}
C {devices/lab_pin.sym} 920 410 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 920 380 0 0 {name=l62 lab=vss}
T {single nfet, smaller than flip-flop 1} 960 370 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 540 0 0 {name=Cw_a2
m=1
value=2f}
C {devices/lab_pin.sym} 900 510 0 0 {name=l63 lab=a2}
C {devices/lab_pin.sym} 900 570 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=MP22
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 730 0 0 {name=l65 lab=b2}
C {devices/lab_pin.sym} 880 700 0 0 {name=l66 lab=ck}
C {devices/lab_pin.sym} 920 670 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 920 700 0 0 {name=l68 lab=vdd}
T {precharge only, the stack below sets the speed} 960 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 860 0 0 {name=MN2A2
L=0.15
W=1.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 830 0 0 {name=l69 lab=b2}
C {devices/lab_pin.sym} 880 860 0 0 {name=l70 lab=a2}
C {devices/lab_pin.sym} 920 890 0 0 {name=l71 lab=m22}
C {devices/lab_pin.sym} 920 860 0 0 {name=l72 lab=vss}
T {same as flip-flop 1} 960 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1020 0 0 {name=MN2B2
L=0.15
W=1.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 990 0 0 {name=l73 lab=m22}
C {devices/lab_pin.sym} 880 1020 0 0 {name=l74 lab=ck}
C {devices/lab_pin.sym} 920 1050 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 920 1020 0 0 {name=l76 lab=vss}
T {stack of two, 1.5x width} 960 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1180 0 0 {name=MP32
L=0.15
W=1.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 1210 0 0 {name=l77 lab=q2}
C {devices/lab_pin.sym} 880 1180 0 0 {name=l78 lab=b2}
C {devices/lab_pin.sym} 920 1150 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 920 1180 0 0 {name=l80 lab=vdd}
T {q2 never stays high across an edge, so it clocks the counter} 960 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1340 0 0 {name=MN3A2
L=0.15
W=1.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 1310 0 0 {name=l81 lab=q2}
C {devices/lab_pin.sym} 880 1340 0 0 {name=l82 lab=b2}
C {devices/lab_pin.sym} 920 1370 0 0 {name=l83 lab=m32}
C {devices/lab_pin.sym} 920 1340 0 0 {name=l84 lab=vss}
T {stack of two, 1.5x width} 960 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=MN3B2
L=0.15
W=1.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l85 lab=m32}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l86 lab=ck}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l88 lab=vss}
T {stack of two, 1.5x width} 960 1490 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 1660 0 0 {name=Cw_b2
m=1
value=2f}
C {devices/lab_pin.sym} 900 1630 0 0 {name=l89 lab=b2}
C {devices/lab_pin.sym} 900 1690 0 0 {name=l90 lab=vss}
C {devices/capa.sym} 900 1820 0 0 {name=Cw_q2
m=1
value=4f}
C {devices/lab_pin.sym} 900 1790 0 0 {name=l91 lab=q2}
C {devices/lab_pin.sym} 900 1850 0 0 {name=l92 lab=vss}
C {devices/capa.sym} 900 1980 0 0 {name=Cw_ck
m=1
value=4f}
C {devices/lab_pin.sym} 900 1950 0 0 {name=l93 lab=ck}
C {devices/lab_pin.sym} 900 2010 0 0 {name=l94 lab=vss}
T {modulus control} 1780 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 60 0 0 {name=MPXA
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 90 0 0 {name=l95 lab=x}
C {devices/lab_pin.sym} 1780 60 0 0 {name=l96 lab=q2}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1820 60 0 0 {name=l98 lab=vdd}
T {static nand, q2 to x must settle within one ck period} 1860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 220 0 0 {name=MPXB
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l99 lab=x}
C {devices/lab_pin.sym} 1780 220 0 0 {name=l100 lab=mc}
C {devices/lab_pin.sym} 1820 190 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1820 220 0 0 {name=l102 lab=vdd}
T {static nand, minimum drive is enough} 1860 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 380 0 0 {name=MNXA
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 350 0 0 {name=l103 lab=x}
C {devices/lab_pin.sym} 1780 380 0 0 {name=l104 lab=q2}
C {devices/lab_pin.sym} 1820 410 0 0 {name=l105 lab=mx}
C {devices/lab_pin.sym} 1820 380 0 0 {name=l106 lab=vss}
T {static nand, minimum drive is enough} 1860 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 540 0 0 {name=MNXB
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 510 0 0 {name=l107 lab=mx}
C {devices/lab_pin.sym} 1780 540 0 0 {name=l108 lab=mc}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1820 540 0 0 {name=l110 lab=vss}
T {static nand, minimum drive is enough} 1860 530 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 700 0 0 {name=Cw_x
m=1
value=2f}
C {devices/lab_pin.sym} 1800 670 0 0 {name=l111 lab=x}
C {devices/lab_pin.sym} 1800 730 0 0 {name=l112 lab=vss}
C {sky130_stdcells/and3b_1.sym} 1800 860 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1740 820 0 0 {name=l113 lab=n[1]}
C {devices/lab_pin.sym} 1740 860 0 0 {name=l114 lab=n[2]}
C {devices/lab_pin.sym} 1740 900 0 0 {name=l115 lab=n[0]}
C {devices/lab_pin.sym} 1860 860 0 0 {name=l116 lab=is5}
T {n = 101} 1860 850 0 0 0.2 0.2 {}
C {sky130_stdcells/and3b_1.sym} 1800 1020 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1740 980 0 0 {name=l117 lab=n[0]}
C {devices/lab_pin.sym} 1740 1020 0 0 {name=l118 lab=n[2]}
C {devices/lab_pin.sym} 1740 1060 0 0 {name=l119 lab=n[1]}
C {devices/lab_pin.sym} 1860 1020 0 0 {name=l120 lab=is6}
T {n = 110} 1860 1010 0 0 0.2 0.2 {}
C {sky130_stdcells/a21o_1.sym} 1800 1180 0 0 {name=xmc VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1720 1140 0 0 {name=l121 lab=is5}
C {devices/lab_pin.sym} 1720 1180 0 0 {name=l122 lab=count}
C {devices/lab_pin.sym} 1720 1220 0 0 {name=l123 lab=is6}
C {devices/lab_pin.sym} 1880 1180 0 0 {name=l124 lab=mc}
T {one divide by 3 in two prescaler cycles for N=5, both for N=6} 1860 1170 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1340 0 0 {name=Cw_is5
m=1
value=2f}
C {devices/lab_pin.sym} 1800 1310 0 0 {name=l125 lab=is5}
C {devices/lab_pin.sym} 1800 1370 0 0 {name=l126 lab=vss}
C {devices/capa.sym} 1800 1500 0 0 {name=Cw_is6
m=1
value=2f}
C {devices/lab_pin.sym} 1800 1470 0 0 {name=l127 lab=is6}
C {devices/lab_pin.sym} 1800 1530 0 0 {name=l128 lab=vss}
C {devices/capa.sym} 1800 1660 0 0 {name=Cw_mc
m=1
value=2f}
C {devices/lab_pin.sym} 1800 1630 0 0 {name=l129 lab=mc}
C {devices/lab_pin.sym} 1800 1690 0 0 {name=l130 lab=vss}
T {counter and output} 2680 -60 0 0 0.3 0.3 {}
C {sky130_stdcells/dfrbp_1.sym} 2700 60 0 0 {name=xcount VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2610 40 0 0 {name=l131 lab=q2}
C {devices/lab_pin.sym} 2610 60 0 0 {name=l132 lab=count_n}
C {devices/lab_pin.sym} 2610 80 0 0 {name=l133 lab=rst_n}
C {devices/lab_pin.sym} 2790 40 0 0 {name=l134 lab=count}
C {devices/lab_pin.sym} 2790 60 0 0 {name=l135 lab=count_n}
T {toggles on every q2 rise, so fb is the prescaler output over 2} 2760 50 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 2700 220 0 0 {name=xfb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2660 220 0 0 {name=l136 lab=count}
C {devices/lab_pin.sym} 2740 220 0 0 {name=l137 lab=fb}
T {drives the PFD input} 2760 210 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 380 0 0 {name=Cw_count
m=1
value=4f}
C {devices/lab_pin.sym} 2700 350 0 0 {name=l138 lab=count}
C {devices/lab_pin.sym} 2700 410 0 0 {name=l139 lab=vss}
C {devices/capa.sym} 2700 540 0 0 {name=Cw_count_n
m=1
value=2f}
C {devices/lab_pin.sym} 2700 510 0 0 {name=l140 lab=count_n}
C {devices/lab_pin.sym} 2700 570 0 0 {name=l141 lab=vss}
C {devices/capa.sym} 2700 700 0 0 {name=Cw_fb
m=1
value=2f}
C {devices/lab_pin.sym} 2700 670 0 0 {name=l142 lab=fb}
C {devices/lab_pin.sym} 2700 730 0 0 {name=l143 lab=vss}
