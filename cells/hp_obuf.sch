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
C {devices/ipin.sym} 420 -400 0 0 {name=p20 lab=vref_reg}
C {devices/ipin.sym} 480 -400 0 0 {name=p5 lab=inp}
C {devices/ipin.sym} 600 -400 0 0 {name=p6 lab=inn}
C {devices/ipin.sym} 620 -360 0 0 {name=p21 lab=dtrim7}
C {devices/ipin.sym} 630 -360 0 0 {name=p22 lab=dtrim6}
C {devices/ipin.sym} 640 -360 0 0 {name=p23 lab=dtrim5}
C {devices/ipin.sym} 650 -360 0 0 {name=p24 lab=dtrim4}
C {devices/ipin.sym} 660 -360 0 0 {name=p25 lab=dtrim3}
C {devices/ipin.sym} 670 -360 0 0 {name=p26 lab=dtrim2}
C {devices/ipin.sym} 680 -360 0 0 {name=p27 lab=dtrim1}
C {devices/ipin.sym} 690 -360 0 0 {name=p28 lab=dtrim0}
C {devices/opin.sym} 720 -400 0 0 {name=p7 lab=outp}
C {devices/opin.sym} 840 -400 0 0 {name=p8 lab=outn}
T {bias} 0 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -110 0 0 {name=MP_BIAS
W=10
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -140 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -110 0 0 {name=l2 sig_type=std_logic lab=ib_buf}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l3 sig_type=std_logic lab=ib_buf}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {diode, 5 uA: both buffers share the 10 uA ib_buf sink} 30 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -110 0 0 {name=MP_REF
W=10
L=2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -140 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 -110 0 0 {name=l6 sig_type=std_logic lab=ib_buf}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l7 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 280 -110 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {8 units of the diode: 40 uA} 290 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -110 0 0 {name=MP_EN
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -140 0 0 {name=l9 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 500 -110 0 0 {name=l10 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 540 -80 0 0 {name=l11 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 540 -110 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {in the drain so its drop leaves the mirror alone} 550 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 -110 0 0 {name=MN_REF
W=16
L=1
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
C {devices/lab_pin.sym} 800 -140 0 0 {name=l13 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 760 -110 0 0 {name=l14 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 800 -80 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 -110 0 0 {name=l16 sig_type=std_logic lab=vss}
T {unit of every tail, 16/1: its offset moves all tails of this buffer together} 810 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -110 0 0 {name=MN_PD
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
C {devices/lab_pin.sym} 1060 -140 0 0 {name=l17 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1020 -110 0 0 {name=l18 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1060 -80 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -110 0 0 {name=l20 sig_type=std_logic lab=vss}
T {tails off in power-down} 1070 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -110 0 0 {name=R_NB
W=0.35
L=150
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -140 0 0 {name=l21 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1300 -80 0 0 {name=l22 sig_type=std_logic lab=nbf}
C {devices/lab_pin.sym} 1280 -110 0 0 {name=l23 sig_type=std_logic lab=vss}
T {with C_NB, 0.4 MHz: keeps 20 MHz off the tails} 1330 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -110 0 0 {name=C_NB model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -140 0 0 {name=l24 sig_type=std_logic lab=nbf}
C {devices/lab_pin.sym} 1560 -80 0 0 {name=l25 sig_type=std_logic lab=vss}
T {1.8 pF} 1590 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 -110 0 0 {name=MP_CAS
W=10
L=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 -140 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 -110 0 0 {name=l27 sig_type=std_logic lab=ib_buf}
C {devices/lab_pin.sym} 1840 -80 0 0 {name=l28 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 1840 -110 0 0 {name=l29 sig_type=std_logic lab=vdd}
T {10 uA for the cascode bias} 1850 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -110 0 0 {name=MP_CEN
W=1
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
C {devices/lab_pin.sym} 2100 -140 0 0 {name=l30 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 2060 -110 0 0 {name=l31 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2100 -80 0 0 {name=l32 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 2100 -110 0 0 {name=l33 sig_type=std_logic lab=vdd}
T {cut in power-down} 2110 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 -110 0 0 {name=MN_CAS
W=0.6
L=2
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
C {devices/lab_pin.sym} 2360 -140 0 0 {name=l34 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 2320 -110 0 0 {name=l35 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 2360 -80 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2360 -110 0 0 {name=l37 sig_type=std_logic lab=vss}
T {long and narrow: ncas near 1.1 V, 0.3 V across each tail} 2370 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 110 0 0 {name=MN_CPD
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
C {devices/lab_pin.sym} 20 80 0 0 {name=l38 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} -20 110 0 0 {name=l39 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 140 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 110 0 0 {name=l41 sig_type=std_logic lab=vss}
T {cascodes off in power-down} 30 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 260 110 0 0 {name=R_NC
W=0.35
L=150
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 80 0 0 {name=l42 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 260 140 0 0 {name=l43 sig_type=std_logic lab=ncasf}
C {devices/lab_pin.sym} 240 110 0 0 {name=l44 sig_type=std_logic lab=vss}
T {same filter as nbf} 290 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 110 0 0 {name=C_NC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 80 0 0 {name=l45 sig_type=std_logic lab=ncasf}
C {devices/lab_pin.sym} 520 140 0 0 {name=l46 sig_type=std_logic lab=vss}
T {1.8 pF} 550 150 0 0 0.15 0.15 {}
T {input pair} 0 370 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=MN_T1
W=16
L=1
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 430 0 0 {name=l47 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} -20 460 0 0 {name=l48 sig_type=std_logic lab=nbf}
C {devices/lab_pin.sym} 20 490 0 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 460 0 0 {name=l50 sig_type=std_logic lab=vss}
T {200 uA} 30 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 460 0 0 {name=MN_I1P
W=24
L=0.15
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
C {devices/lab_pin.sym} 280 430 0 0 {name=l51 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 240 460 0 0 {name=l52 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 280 490 0 0 {name=l53 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 280 460 0 0 {name=l54 sig_type=std_logic lab=vss}
T {lvt and wide: the input sits at vmid, 0.85 V} 290 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 460 0 0 {name=MN_I1N
W=24
L=0.15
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
C {devices/lab_pin.sym} 540 430 0 0 {name=l55 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 500 460 0 0 {name=l56 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 540 490 0 0 {name=l57 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 540 460 0 0 {name=l58 sig_type=std_logic lab=vss}
T {as MN_I1P} 550 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 780 460 0 0 {name=R_1A
W=1.41
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 780 430 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 490 0 0 {name=l60 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 760 460 0 0 {name=l61 sig_type=std_logic lab=vss}
T {2.6 kohm, gain near 3} 810 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1040 460 0 0 {name=R_1B
W=1.41
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 430 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 490 0 0 {name=l63 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1020 460 0 0 {name=l64 sig_type=std_logic lab=vss}
T {as R_1A} 1070 500 0 0 0.15 0.15 {}
T {second gain stage} 0 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 810 0 0 {name=MN_T2
W=16
L=1
nf=1
mult=7
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 780 0 0 {name=l65 sig_type=std_logic lab=t2c}
C {devices/lab_pin.sym} -20 810 0 0 {name=l66 sig_type=std_logic lab=nbf}
C {devices/lab_pin.sym} 20 840 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 810 0 0 {name=l68 sig_type=std_logic lab=vss}
T {280 uA} 30 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 810 0 0 {name=MN_T2C
W=8
L=0.5
nf=1
mult=7
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 780 0 0 {name=l69 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 240 810 0 0 {name=l70 sig_type=std_logic lab=ncasf}
C {devices/lab_pin.sym} 280 840 0 0 {name=l71 sig_type=std_logic lab=t2c}
C {devices/lab_pin.sym} 280 810 0 0 {name=l72 sig_type=std_logic lab=vss}
T {cascode: t2 follows vdd, the tail current must not} 290 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 810 0 0 {name=MN_I2P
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 780 0 0 {name=l73 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 500 810 0 0 {name=l74 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 540 840 0 0 {name=l75 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 540 810 0 0 {name=l76 sig_type=std_logic lab=vss}
T {a2 rises with inp} 550 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 810 0 0 {name=MN_I2N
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 780 0 0 {name=l77 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 760 810 0 0 {name=l78 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 800 840 0 0 {name=l79 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 800 810 0 0 {name=l80 sig_type=std_logic lab=vss}
T {as MN_I2P} 810 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1040 810 0 0 {name=R_2A
W=1.41
L=14
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 780 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 840 0 0 {name=l82 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1020 810 0 0 {name=l83 sig_type=std_logic lab=vss}
T {3.5 kohm, 1 V swing to switch MP_LSA and MP_LSB} 1070 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1300 810 0 0 {name=R_2B
W=1.41
L=14
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 780 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 840 0 0 {name=l85 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1280 810 0 0 {name=l86 sig_type=std_logic lab=vss}
T {as R_2A} 1330 850 0 0 0.15 0.15 {}
T {PMOS gate drive, referred to vdd} 0 1070 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1160 0 0 {name=MN_T3
W=16
L=1
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l87 sig_type=std_logic lab=t3c}
C {devices/lab_pin.sym} -20 1160 0 0 {name=l88 sig_type=std_logic lab=nbf}
C {devices/lab_pin.sym} 20 1190 0 0 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1160 0 0 {name=l90 sig_type=std_logic lab=vss}
T {400 uA} 30 1200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1160 0 0 {name=MN_T3C
W=8
L=0.5
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1130 0 0 {name=l91 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 240 1160 0 0 {name=l92 sig_type=std_logic lab=ncasf}
C {devices/lab_pin.sym} 280 1190 0 0 {name=l93 sig_type=std_logic lab=t3c}
C {devices/lab_pin.sym} 280 1160 0 0 {name=l94 sig_type=std_logic lab=vss}
T {cascode, as MN_T2C} 290 1200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1160 0 0 {name=MN_I3P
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1130 0 0 {name=l95 sig_type=std_logic lab=ha}
C {devices/lab_pin.sym} 500 1160 0 0 {name=l96 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 540 1190 0 0 {name=l97 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 540 1160 0 0 {name=l98 sig_type=std_logic lab=vss}
T {ha falls with inp} 550 1200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1160 0 0 {name=MN_I3N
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 1130 0 0 {name=l99 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 760 1160 0 0 {name=l100 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 800 1190 0 0 {name=l101 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 800 1160 0 0 {name=l102 sig_type=std_logic lab=vss}
T {as MN_I3P} 810 1200 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1040 1160 0 0 {name=R_3A
W=1.41
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 1130 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 1190 0 0 {name=l104 sig_type=std_logic lab=ha}
C {devices/lab_pin.sym} 1020 1160 0 0 {name=l105 sig_type=std_logic lab=vss}
T {2.6 kohm: ha swings 1 V below vdd} 1070 1200 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1300 1160 0 0 {name=R_3B
W=1.41
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 1130 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 1190 0 0 {name=l107 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 1280 1160 0 0 {name=l108 sig_type=std_logic lab=vss}
T {as R_3A} 1330 1200 0 0 0.15 0.15 {}
T {NMOS gate drive, referred to vss} 0 1420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1510 0 0 {name=MP_LSA
W=90
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1480 0 0 {name=l109 sig_type=std_logic lab=ls}
C {devices/lab_pin.sym} -20 1510 0 0 {name=l110 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 20 1540 0 0 {name=l111 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 20 1510 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {one pair on one tail, so la and lb switch at the a2 and b2 crossing; wide for the tail headroom} 30 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1510 0 0 {name=MP_LSB
W=90
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1480 0 0 {name=l113 sig_type=std_logic lab=ls}
C {devices/lab_pin.sym} 240 1510 0 0 {name=l114 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 280 1540 0 0 {name=l115 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 280 1510 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {as MP_LSA} 290 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 520 1510 0 0 {name=R_4A
W=1.41
L=18.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 1480 0 0 {name=l117 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 520 1540 0 0 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 1510 0 0 {name=l119 sig_type=std_logic lab=vss}
T {4.7 kohm: la near 1.4 V} 550 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 780 1510 0 0 {name=R_4B
W=1.41
L=18.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 780 1480 0 0 {name=l120 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 780 1540 0 0 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 1510 0 0 {name=l122 sig_type=std_logic lab=vss}
T {as R_4A} 810 1550 0 0 0.15 0.15 {}
T {outputs, the only stage with a logic swing on vdd} 0 1770 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1860 0 0 {name=MP_OP
W=18
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1860 0 0 {name=l124 sig_type=std_logic lab=ha}
C {devices/lab_pin.sym} 20 1890 0 0 {name=l125 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 1860 0 0 {name=l126 sig_type=std_logic lab=vdd}
T {lvt: the gate swings 1 V, not rail to rail} 30 1900 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1860 0 0 {name=MN_OP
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1830 0 0 {name=l127 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 240 1860 0 0 {name=l128 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 280 1890 0 0 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 1860 0 0 {name=l130 sig_type=std_logic lab=vss}
T {resets outp within the half period} 290 1900 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1860 0 0 {name=MP_ON
W=18
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1830 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 1860 0 0 {name=l132 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 540 1890 0 0 {name=l133 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 540 1860 0 0 {name=l134 sig_type=std_logic lab=vdd}
T {as MP_OP} 550 1900 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1860 0 0 {name=MN_ON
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 1830 0 0 {name=l135 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 760 1860 0 0 {name=l136 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 800 1890 0 0 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 1860 0 0 {name=l138 sig_type=std_logic lab=vss}
T {as MN_OP} 810 1900 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1860 0 0 {name=MN_PDP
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
C {devices/lab_pin.sym} 1060 1830 0 0 {name=l139 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1020 1860 0 0 {name=l140 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1060 1890 0 0 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 1860 0 0 {name=l142 sig_type=std_logic lab=vss}
T {parks outp low in power-down} 1070 1900 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1860 0 0 {name=MN_PDN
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
C {devices/lab_pin.sym} 1320 1830 0 0 {name=l143 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1280 1860 0 0 {name=l144 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1320 1890 0 0 {name=l145 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 1860 0 0 {name=l146 sig_type=std_logic lab=vss}
T {parks outn low in power-down} 1330 1900 0 0 0.15 0.15 {}
T {wire loads} 0 2120 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 2210 0 0 {name=Cw_ib_buf
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2180 0 0 {name=l147 sig_type=std_logic lab=ib_buf}
C {devices/lab_pin.sym} 0 2240 0 0 {name=l148 sig_type=std_logic lab=vss}
C {devices/capa.sym} 130 2210 0 0 {name=Cw_nr
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 130 2180 0 0 {name=l149 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 130 2240 0 0 {name=l150 sig_type=std_logic lab=vss}
C {devices/capa.sym} 260 2210 0 0 {name=Cw_nb
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 260 2180 0 0 {name=l151 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 260 2240 0 0 {name=l152 sig_type=std_logic lab=vss}
C {devices/capa.sym} 390 2210 0 0 {name=Cw_nc
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 390 2180 0 0 {name=l153 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 390 2240 0 0 {name=l154 sig_type=std_logic lab=vss}
C {devices/capa.sym} 520 2210 0 0 {name=Cw_ncas
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 520 2180 0 0 {name=l155 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 520 2240 0 0 {name=l156 sig_type=std_logic lab=vss}
C {devices/capa.sym} 650 2210 0 0 {name=Cw_t1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 650 2180 0 0 {name=l157 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 650 2240 0 0 {name=l158 sig_type=std_logic lab=vss}
C {devices/capa.sym} 780 2210 0 0 {name=Cw_a1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 780 2180 0 0 {name=l159 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 780 2240 0 0 {name=l160 sig_type=std_logic lab=vss}
C {devices/capa.sym} 910 2210 0 0 {name=Cw_b1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 910 2180 0 0 {name=l161 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 910 2240 0 0 {name=l162 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1040 2210 0 0 {name=Cw_t2c
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1040 2180 0 0 {name=l163 sig_type=std_logic lab=t2c}
C {devices/lab_pin.sym} 1040 2240 0 0 {name=l164 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1170 2210 0 0 {name=Cw_t2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1170 2180 0 0 {name=l165 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1170 2240 0 0 {name=l166 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 2340 0 0 {name=Cw_a2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2310 0 0 {name=l167 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l168 sig_type=std_logic lab=vss}
C {devices/capa.sym} 130 2340 0 0 {name=Cw_b2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 130 2310 0 0 {name=l169 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 130 2370 0 0 {name=l170 sig_type=std_logic lab=vss}
C {devices/capa.sym} 260 2340 0 0 {name=Cw_t3c
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 260 2310 0 0 {name=l171 sig_type=std_logic lab=t3c}
C {devices/lab_pin.sym} 260 2370 0 0 {name=l172 sig_type=std_logic lab=vss}
C {devices/capa.sym} 390 2340 0 0 {name=Cw_t3
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 390 2310 0 0 {name=l173 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 390 2370 0 0 {name=l174 sig_type=std_logic lab=vss}
C {devices/capa.sym} 520 2340 0 0 {name=Cw_ha
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 520 2310 0 0 {name=l175 sig_type=std_logic lab=ha}
C {devices/lab_pin.sym} 520 2370 0 0 {name=l176 sig_type=std_logic lab=vss}
C {devices/capa.sym} 650 2340 0 0 {name=Cw_hb
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 650 2310 0 0 {name=l177 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 650 2370 0 0 {name=l178 sig_type=std_logic lab=vss}
C {devices/capa.sym} 780 2340 0 0 {name=Cw_la
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 780 2310 0 0 {name=l179 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 780 2370 0 0 {name=l180 sig_type=std_logic lab=vss}
C {devices/capa.sym} 910 2340 0 0 {name=Cw_lb
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 910 2310 0 0 {name=l181 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 910 2370 0 0 {name=l182 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1040 2340 0 0 {name=Cw_outp
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1040 2310 0 0 {name=l183 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1040 2370 0 0 {name=l184 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1170 2340 0 0 {name=Cw_outn
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1170 2310 0 0 {name=l185 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1170 2370 0 0 {name=l186 sig_type=std_logic lab=vss}
T {second input stage} 0 2600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2690 0 0 {name=MN_T1B
W=16
L=1
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2660 0 0 {name=l187 sig_type=std_logic lab=t1bc}
C {devices/lab_pin.sym} -20 2690 0 0 {name=l188 sig_type=std_logic lab=nbf}
C {devices/lab_pin.sym} 20 2720 0 0 {name=l189 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2690 0 0 {name=l190 sig_type=std_logic lab=vss}
T {120 uA} 30 2730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2690 0 0 {name=MN_T1BC
W=8
L=0.5
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 2660 0 0 {name=l191 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 240 2690 0 0 {name=l192 sig_type=std_logic lab=ncasf}
C {devices/lab_pin.sym} 280 2720 0 0 {name=l193 sig_type=std_logic lab=t1bc}
C {devices/lab_pin.sym} 280 2690 0 0 {name=l194 sig_type=std_logic lab=vss}
T {cascode: t1b follows vdd through a1} 290 2730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2690 0 0 {name=MN_I1BP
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 2660 0 0 {name=l195 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 500 2690 0 0 {name=l196 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 540 2720 0 0 {name=l197 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 540 2690 0 0 {name=l198 sig_type=std_logic lab=vss}
T {c1 falls with inp} 550 2730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 2690 0 0 {name=MN_I1BN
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 2660 0 0 {name=l199 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 760 2690 0 0 {name=l200 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 800 2720 0 0 {name=l201 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 800 2690 0 0 {name=l202 sig_type=std_logic lab=vss}
T {as MN_I1BP} 810 2730 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1040 2690 0 0 {name=R_1BA
W=1.41
L=28
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 2660 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 2720 0 0 {name=l204 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1020 2690 0 0 {name=l205 sig_type=std_logic lab=vss}
T {7 kohm, gain near 4: a2 and b2 reach full swing} 1070 2730 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1300 2690 0 0 {name=R_1BB
W=1.41
L=28
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 2660 0 0 {name=l206 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 2720 0 0 {name=l207 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1280 2690 0 0 {name=l208 sig_type=std_logic lab=vss}
T {as R_1BA} 1330 2730 0 0 0.15 0.15 {}
T {level shift tail} 0 2950 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3040 0 0 {name=MN_TL
W=16
L=1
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
C {devices/lab_pin.sym} 20 3010 0 0 {name=l209 sig_type=std_logic lab=pl}
C {devices/lab_pin.sym} -20 3040 0 0 {name=l210 sig_type=std_logic lab=nbf}
C {devices/lab_pin.sym} 20 3070 0 0 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 3040 0 0 {name=l212 sig_type=std_logic lab=vss}
T {40 uA, off in power-down; 16/1 as the tail unit} 30 3080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 3040 0 0 {name=MP_DL
W=10
L=0.5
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
C {devices/lab_pin.sym} 280 3070 0 0 {name=l213 sig_type=std_logic lab=pl}
C {devices/lab_pin.sym} 240 3040 0 0 {name=l214 sig_type=std_logic lab=pl}
C {devices/lab_pin.sym} 280 3010 0 0 {name=l215 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 3040 0 0 {name=l216 sig_type=std_logic lab=vdd}
T {diode; regular Vt, whose mismatch is half that of lvt, sets the la swing} 290 3080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 3040 0 0 {name=MP_TL
W=75
L=0.5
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
C {devices/lab_pin.sym} 540 3070 0 0 {name=l217 sig_type=std_logic lab=ls}
C {devices/lab_pin.sym} 500 3040 0 0 {name=l218 sig_type=std_logic lab=pl}
C {devices/lab_pin.sym} 540 3010 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 3040 0 0 {name=l220 sig_type=std_logic lab=vdd}
T {7.5 diodes: 300 uA, fixed, so the la swing does not follow vdd; regular Vt as MP_DL} 550 3080 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 3290 0 0 {name=Cw_c1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 3260 0 0 {name=l221 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 0 3320 0 0 {name=l222 sig_type=std_logic lab=vss}
C {devices/capa.sym} 130 3290 0 0 {name=Cw_d1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 130 3260 0 0 {name=l223 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 130 3320 0 0 {name=l224 sig_type=std_logic lab=vss}
C {devices/capa.sym} 260 3290 0 0 {name=Cw_t1b
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 260 3260 0 0 {name=l225 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 260 3320 0 0 {name=l226 sig_type=std_logic lab=vss}
C {devices/capa.sym} 390 3290 0 0 {name=Cw_t1bc
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 390 3260 0 0 {name=l227 sig_type=std_logic lab=t1bc}
C {devices/lab_pin.sym} 390 3320 0 0 {name=l228 sig_type=std_logic lab=vss}
C {devices/capa.sym} 520 3290 0 0 {name=Cw_ls
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 520 3260 0 0 {name=l229 sig_type=std_logic lab=ls}
C {devices/lab_pin.sym} 520 3320 0 0 {name=l230 sig_type=std_logic lab=vss}
C {devices/capa.sym} 650 3290 0 0 {name=Cw_pl
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 650 3260 0 0 {name=l231 sig_type=std_logic lab=pl}
C {devices/lab_pin.sym} 650 3320 0 0 {name=l232 sig_type=std_logic lab=vss}
T {output latch} 0 3510 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3600 0 0 {name=MP_CCP
W=5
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
C {devices/lab_pin.sym} 20 3570 0 0 {name=l233 sig_type=std_logic lab=vl}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l234 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 3630 0 0 {name=l235 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 3600 0 0 {name=l236 sig_type=std_logic lab=vdd}
T {cross-coupled with MP_CCN: outp and outn cross together, so the mean duty no longer follows the gate drive delays} 30 3640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 3600 0 0 {name=MN_CCP
W=2.5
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
C {devices/lab_pin.sym} 680 3570 0 0 {name=l237 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 640 3600 0 0 {name=l238 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 680 3630 0 0 {name=l239 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 3600 0 0 {name=l240 sig_type=std_logic lab=vss}
T {half of MP_CCP; stronger latches draw past the power row} 690 3640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 3600 0 0 {name=MP_CCN
W=5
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
C {devices/lab_pin.sym} 1080 3570 0 0 {name=l241 sig_type=std_logic lab=vl}
C {devices/lab_pin.sym} 1040 3600 0 0 {name=l242 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1080 3630 0 0 {name=l243 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1080 3600 0 0 {name=l244 sig_type=std_logic lab=vdd}
T {as MP_CCP} 1090 3640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 3600 0 0 {name=MN_CCN
W=2.5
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
C {devices/lab_pin.sym} 1340 3570 0 0 {name=l245 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1300 3600 0 0 {name=l246 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1340 3630 0 0 {name=l247 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 3600 0 0 {name=l248 sig_type=std_logic lab=vss}
T {as MN_CCP} 1350 3640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 3600 0 0 {name=MP_CCEN
W=20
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
C {devices/lab_pin.sym} 1600 3570 0 0 {name=l249 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1560 3600 0 0 {name=l250 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1600 3630 0 0 {name=l251 sig_type=std_logic lab=vl}
C {devices/lab_pin.sym} 1600 3600 0 0 {name=l252 sig_type=std_logic lab=vdd}
T {cuts the latch in power-down, so MN_PDP and MN_PDN can park both outputs low} 1610 3640 0 0 0.15 0.15 {}
C {devices/capa.sym} 1840 3600 0 0 {name=Cw_vl
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1840 3570 0 0 {name=l253 sig_type=std_logic lab=vl}
C {devices/lab_pin.sym} 1840 3630 0 0 {name=l254 sig_type=std_logic lab=vss}
