v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 120 -400 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 240 -400 0 0 {name=p3 lab=pd}
C {devices/iopin.sym} 360 -400 0 0 {name=p4 lab=ib_buf}
C {devices/ipin.sym} 480 -400 0 0 {name=p5 lab=inp}
C {devices/ipin.sym} 600 -400 0 0 {name=p6 lab=inn}
C {devices/opin.sym} 720 -400 0 0 {name=p7 lab=outp}
C {devices/opin.sym} 840 -400 0 0 {name=p8 lab=outn}
T {bias} 0 -30 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=MP_BIAS
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 0 {name=l9 sig_type=std_logic lab=ib_buf}
C {devices/lab_pin.sym} -20 60 0 0 {name=l10 sig_type=std_logic lab=ib_buf}
C {devices/lab_pin.sym} 20 90 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 60 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {diode for the 10 uA sink, long L to match} 30 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 60 0 0 {name=MP_EN
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 30 0 0 {name=l13 sig_type=std_logic lab=vsr}
C {devices/lab_pin.sym} 240 60 0 0 {name=l14 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 280 90 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 60 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {cuts the reference leg in power-down} 290 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 60 0 0 {name=MP_REF
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 30 0 0 {name=l17 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 500 60 0 0 {name=l18 sig_type=std_logic lab=ib_buf}
C {devices/lab_pin.sym} 540 90 0 0 {name=l19 sig_type=std_logic lab=vsr}
C {devices/lab_pin.sym} 540 60 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {4x the diode: 40 uA} 550 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 60 0 0 {name=MN_REF
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 30 0 0 {name=l21 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 760 60 0 0 {name=l22 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 800 90 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 60 0 0 {name=l24 sig_type=std_logic lab=vss}
T {40 uA, tail ratio 1:5} 810 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 60 0 0 {name=MN_PD
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l25 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1020 60 0 0 {name=l26 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1060 90 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 60 0 0 {name=l28 sig_type=std_logic lab=vss}
T {holds the tail off in power-down} 1070 100 0 0 0.15 0.15 {}
T {input pair} 0 230 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MN_TAIL
W=20
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 290 0 0 {name=l29 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 320 0 0 {name=l30 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 350 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 320 0 0 {name=l32 sig_type=std_logic lab=vss}
T {200 uA, Vdsat near 0.2 V} 30 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 320 0 0 {name=MN_INP
W=8
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 290 0 0 {name=l33 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 240 320 0 0 {name=l34 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 280 350 0 0 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 320 0 0 {name=l36 sig_type=std_logic lab=vss}
T {lvt for headroom at vcm = 0.85 V} 290 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 320 0 0 {name=MN_INN
W=8
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 290 0 0 {name=l37 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 500 320 0 0 {name=l38 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 540 350 0 0 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 540 320 0 0 {name=l40 sig_type=std_logic lab=vss}
T {lvt for headroom at vcm = 0.85 V} 550 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 320 0 0 {name=MP_LA
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 290 0 0 {name=l41 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 760 320 0 0 {name=l42 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 800 350 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 320 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {diode load, 100 uA, low impedance} 810 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 320 0 0 {name=MP_LB
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l45 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l46 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 320 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {diode load, 100 uA, low impedance} 1070 360 0 0 0.15 0.15 {}
T {differential to single, outp side} 0 490 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 580 0 0 {name=MP_A2
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 550 0 0 {name=l49 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} -20 580 0 0 {name=l50 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 20 610 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 580 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {1:1 copy of the inp leg} 30 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 580 0 0 {name=MN_YA
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 550 0 0 {name=l53 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 240 580 0 0 {name=l54 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 280 610 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 580 0 0 {name=l56 sig_type=std_logic lab=vss}
T {diode, 100 uA} 290 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 580 0 0 {name=MN_XP
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 550 0 0 {name=l57 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 500 580 0 0 {name=l58 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 540 610 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 580 0 0 {name=l60 sig_type=std_logic lab=vss}
T {2x: up to 400 uA into xp} 550 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 580 0 0 {name=MP_B2
W=8
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 550 0 0 {name=l61 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 760 580 0 0 {name=l62 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 800 610 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 580 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {2x copy of the inn leg} 810 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 580 0 0 {name=MN_PDP
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 550 0 0 {name=l65 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1020 580 0 0 {name=l66 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1060 610 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 580 0 0 {name=l68 sig_type=std_logic lab=vss}
T {parks outp high in power-down} 1070 620 0 0 0.15 0.15 {}
T {differential to single, outn side} 0 750 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 840 0 0 {name=MP_B3
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 810 0 0 {name=l69 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} -20 840 0 0 {name=l70 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 20 870 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 840 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {1:1 copy of the inn leg} 30 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 840 0 0 {name=MN_YB
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 810 0 0 {name=l73 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 240 840 0 0 {name=l74 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 280 870 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 840 0 0 {name=l76 sig_type=std_logic lab=vss}
T {diode, 100 uA} 290 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 840 0 0 {name=MN_XN
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 810 0 0 {name=l77 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 500 840 0 0 {name=l78 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 540 870 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 840 0 0 {name=l80 sig_type=std_logic lab=vss}
T {2x: up to 400 uA into xn} 550 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 840 0 0 {name=MP_A3
W=8
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 810 0 0 {name=l81 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 760 840 0 0 {name=l82 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 800 870 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 840 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {2x copy of the inp leg} 810 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 840 0 0 {name=MN_PDN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 810 0 0 {name=l85 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1020 840 0 0 {name=l86 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1060 870 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 840 0 0 {name=l88 sig_type=std_logic lab=vss}
T {parks outn high in power-down} 1070 880 0 0 0.15 0.15 {}
T {output inverters, the only stage that sees vdd as a logic swing} 0 1010 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MP_OP
W=6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l89 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l90 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {about 30 ps into 50 fF and the detector} 30 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1100 0 0 {name=MN_OP
W=3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1070 0 0 {name=l93 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 240 1100 0 0 {name=l94 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 280 1130 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l96 sig_type=std_logic lab=vss}
T {half the PMOS for a mid-rail trip} 290 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1100 0 0 {name=MP_ON
W=6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1070 0 0 {name=l97 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 500 1100 0 0 {name=l98 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 540 1130 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 1100 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {same as outp} 550 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1100 0 0 {name=MN_ON
W=3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 1070 0 0 {name=l101 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 760 1100 0 0 {name=l102 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 800 1130 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 1100 0 0 {name=l104 sig_type=std_logic lab=vss}
T {same as outp} 810 1140 0 0 0.15 0.15 {}
T {wire loads} 0 1270 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1360 0 0 {name=Cw_ib_buf
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l105 sig_type=std_logic lab=ib_buf}
C {devices/lab_pin.sym} 0 1390 0 0 {name=l106 sig_type=std_logic lab=vss}
C {devices/capa.sym} 130 1360 0 0 {name=Cw_vsr
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 130 1330 0 0 {name=l107 sig_type=std_logic lab=vsr}
C {devices/lab_pin.sym} 130 1390 0 0 {name=l108 sig_type=std_logic lab=vss}
C {devices/capa.sym} 260 1360 0 0 {name=Cw_nb
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 260 1330 0 0 {name=l109 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 260 1390 0 0 {name=l110 sig_type=std_logic lab=vss}
C {devices/capa.sym} 390 1360 0 0 {name=Cw_tail
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 390 1330 0 0 {name=l111 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 390 1390 0 0 {name=l112 sig_type=std_logic lab=vss}
C {devices/capa.sym} 520 1360 0 0 {name=Cw_da
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 520 1330 0 0 {name=l113 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 520 1390 0 0 {name=l114 sig_type=std_logic lab=vss}
C {devices/capa.sym} 650 1360 0 0 {name=Cw_db
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 650 1330 0 0 {name=l115 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 650 1390 0 0 {name=l116 sig_type=std_logic lab=vss}
C {devices/capa.sym} 780 1360 0 0 {name=Cw_ya
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 780 1330 0 0 {name=l117 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 780 1390 0 0 {name=l118 sig_type=std_logic lab=vss}
C {devices/capa.sym} 910 1360 0 0 {name=Cw_yb
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 910 1330 0 0 {name=l119 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 910 1390 0 0 {name=l120 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1040 1360 0 0 {name=Cw_xp
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1040 1330 0 0 {name=l121 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1040 1390 0 0 {name=l122 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1170 1360 0 0 {name=Cw_xn
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1170 1330 0 0 {name=l123 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1170 1390 0 0 {name=l124 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1300 1360 0 0 {name=Cw_outp
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 1330 0 0 {name=l125 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1300 1390 0 0 {name=l126 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1430 1360 0 0 {name=Cw_outn
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1430 1330 0 0 {name=l127 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1430 1390 0 0 {name=l128 sig_type=std_logic lab=vss}
