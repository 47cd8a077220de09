v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -400 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} 120 -400 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} 240 -400 0 0 {name=p3 lab=inn}
C {devices/ipin.sym} 360 -400 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} 480 -400 0 0 {name=p5 lab=trim_i[5]}
C {devices/ipin.sym} 600 -400 0 0 {name=p6 lab=trim_i[4]}
C {devices/ipin.sym} 720 -400 0 0 {name=p7 lab=trim_i[3]}
C {devices/ipin.sym} 840 -400 0 0 {name=p8 lab=trim_i[2]}
C {devices/ipin.sym} 960 -400 0 0 {name=p9 lab=trim_i[1]}
C {devices/ipin.sym} 1080 -400 0 0 {name=p10 lab=trim_i[0]}
C {devices/ipin.sym} 1200 -400 0 0 {name=p11 lab=trim_q[5]}
C {devices/ipin.sym} 1320 -400 0 0 {name=p12 lab=trim_q[4]}
C {devices/ipin.sym} 1440 -400 0 0 {name=p13 lab=trim_q[3]}
C {devices/ipin.sym} 1560 -400 0 0 {name=p14 lab=trim_q[2]}
C {devices/ipin.sym} 1680 -400 0 0 {name=p15 lab=trim_q[1]}
C {devices/ipin.sym} 1800 -400 0 0 {name=p16 lab=trim_q[0]}
C {devices/opin.sym} 1920 -400 0 0 {name=p17 lab=ip}
C {devices/opin.sym} 2040 -400 0 0 {name=p18 lab=in}
C {devices/opin.sym} 2160 -400 0 0 {name=p19 lab=qp}
C {devices/opin.sym} 2280 -400 0 0 {name=p20 lab=qn}
T {stage 1, pole 0.14 GHz} 0 -30 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 60 0 0 {name=R1_0
W=1.41
L=5.31
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l19 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 90 0 0 {name=l20 sig_type=std_logic lab=s1_0}
C {devices/lab_pin.sym} -20 60 0 0 {name=l21 sig_type=std_logic lab=vss}
T {1.5k: about 1.5k and 0.76p a side for the driver} 20 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 60 0 0 {name=C1_0 model=cap_mim_m3_1 W=19.3 L=19.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 30 0 0 {name=l22 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 260 90 0 0 {name=l23 sig_type=std_logic lab=s1_0}
T {pole 0.14 GHz with 1.5k} 280 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 520 60 0 0 {name=R1_90
W=1.41
L=5.31
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 30 0 0 {name=l24 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 520 90 0 0 {name=l25 sig_type=std_logic lab=s1_90}
C {devices/lab_pin.sym} 500 60 0 0 {name=l26 sig_type=std_logic lab=vss}
T {1.5k: about 1.5k and 0.76p a side for the driver} 540 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 60 0 0 {name=C1_90 model=cap_mim_m3_1 W=19.3 L=19.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 30 0 0 {name=l27 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 780 90 0 0 {name=l28 sig_type=std_logic lab=s1_90}
T {pole 0.14 GHz with 1.5k} 800 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1040 60 0 0 {name=R1_180
W=1.41
L=5.31
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l29 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1040 90 0 0 {name=l30 sig_type=std_logic lab=s1_180}
C {devices/lab_pin.sym} 1020 60 0 0 {name=l31 sig_type=std_logic lab=vss}
T {1.5k: about 1.5k and 0.76p a side for the driver} 1060 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 60 0 0 {name=C1_180 model=cap_mim_m3_1 W=19.3 L=19.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l32 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1300 90 0 0 {name=l33 sig_type=std_logic lab=s1_180}
T {pole 0.14 GHz with 1.5k} 1320 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1560 60 0 0 {name=R1_270
W=1.41
L=5.31
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l34 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1560 90 0 0 {name=l35 sig_type=std_logic lab=s1_270}
C {devices/lab_pin.sym} 1540 60 0 0 {name=l36 sig_type=std_logic lab=vss}
T {1.5k: about 1.5k and 0.76p a side for the driver} 1580 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 60 0 0 {name=C1_270 model=cap_mim_m3_1 W=19.3 L=19.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l37 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1820 90 0 0 {name=l38 sig_type=std_logic lab=s1_270}
T {pole 0.14 GHz with 1.5k} 1840 100 0 0 0.15 0.15 {}
T {stage 2, pole 0.234 GHz} 0 430 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=R2_0
W=1.41
L=5.31
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 490 0 0 {name=l47 sig_type=std_logic lab=s1_0}
C {devices/lab_pin.sym} 0 550 0 0 {name=l48 sig_type=std_logic lab=s2_0}
C {devices/lab_pin.sym} -20 520 0 0 {name=l49 sig_type=std_logic lab=vss}
T {1.5k, same in every stage} 20 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 520 0 0 {name=C2_0 model=cap_mim_m3_1 W=14.9 L=14.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 490 0 0 {name=l50 sig_type=std_logic lab=s1_270}
C {devices/lab_pin.sym} 260 550 0 0 {name=l51 sig_type=std_logic lab=s2_0}
T {pole 0.234 GHz with 1.5k} 280 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 520 520 0 0 {name=R2_90
W=1.41
L=5.31
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 490 0 0 {name=l52 sig_type=std_logic lab=s1_90}
C {devices/lab_pin.sym} 520 550 0 0 {name=l53 sig_type=std_logic lab=s2_90}
C {devices/lab_pin.sym} 500 520 0 0 {name=l54 sig_type=std_logic lab=vss}
T {1.5k, same in every stage} 540 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 520 0 0 {name=C2_90 model=cap_mim_m3_1 W=14.9 L=14.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 490 0 0 {name=l55 sig_type=std_logic lab=s1_0}
C {devices/lab_pin.sym} 780 550 0 0 {name=l56 sig_type=std_logic lab=s2_90}
T {pole 0.234 GHz with 1.5k} 800 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1040 520 0 0 {name=R2_180
W=1.41
L=5.31
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 490 0 0 {name=l57 sig_type=std_logic lab=s1_180}
C {devices/lab_pin.sym} 1040 550 0 0 {name=l58 sig_type=std_logic lab=s2_180}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l59 sig_type=std_logic lab=vss}
T {1.5k, same in every stage} 1060 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 520 0 0 {name=C2_180 model=cap_mim_m3_1 W=14.9 L=14.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 490 0 0 {name=l60 sig_type=std_logic lab=s1_90}
C {devices/lab_pin.sym} 1300 550 0 0 {name=l61 sig_type=std_logic lab=s2_180}
T {pole 0.234 GHz with 1.5k} 1320 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1560 520 0 0 {name=R2_270
W=1.41
L=5.31
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 490 0 0 {name=l62 sig_type=std_logic lab=s1_270}
C {devices/lab_pin.sym} 1560 550 0 0 {name=l63 sig_type=std_logic lab=s2_270}
C {devices/lab_pin.sym} 1540 520 0 0 {name=l64 sig_type=std_logic lab=vss}
T {1.5k, same in every stage} 1580 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 520 0 0 {name=C2_270 model=cap_mim_m3_1 W=14.9 L=14.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 0 {name=l65 sig_type=std_logic lab=s1_180}
C {devices/lab_pin.sym} 1820 550 0 0 {name=l66 sig_type=std_logic lab=s2_270}
T {pole 0.234 GHz with 1.5k} 1840 560 0 0 0.15 0.15 {}
T {stage 3, pole 0.39 GHz} 0 890 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 980 0 0 {name=R3_0
W=1.41
L=5.31
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 950 0 0 {name=l75 sig_type=std_logic lab=s2_0}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l76 sig_type=std_logic lab=s3_0}
C {devices/lab_pin.sym} -20 980 0 0 {name=l77 sig_type=std_logic lab=vss}
T {1.5k, same in every stage} 20 1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 980 0 0 {name=C3_0 model=cap_mim_m3_1 W=11.5 L=11.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 950 0 0 {name=l78 sig_type=std_logic lab=s2_270}
C {devices/lab_pin.sym} 260 1010 0 0 {name=l79 sig_type=std_logic lab=s3_0}
T {pole 0.39 GHz with 1.5k} 280 1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 520 980 0 0 {name=R3_90
W=1.41
L=5.31
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 950 0 0 {name=l80 sig_type=std_logic lab=s2_90}
C {devices/lab_pin.sym} 520 1010 0 0 {name=l81 sig_type=std_logic lab=s3_90}
C {devices/lab_pin.sym} 500 980 0 0 {name=l82 sig_type=std_logic lab=vss}
T {1.5k, same in every stage} 540 1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 980 0 0 {name=C3_90 model=cap_mim_m3_1 W=11.5 L=11.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 950 0 0 {name=l83 sig_type=std_logic lab=s2_0}
C {devices/lab_pin.sym} 780 1010 0 0 {name=l84 sig_type=std_logic lab=s3_90}
T {pole 0.39 GHz with 1.5k} 800 1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1040 980 0 0 {name=R3_180
W=1.41
L=5.31
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 950 0 0 {name=l85 sig_type=std_logic lab=s2_180}
C {devices/lab_pin.sym} 1040 1010 0 0 {name=l86 sig_type=std_logic lab=s3_180}
C {devices/lab_pin.sym} 1020 980 0 0 {name=l87 sig_type=std_logic lab=vss}
T {1.5k, same in every stage} 1060 1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 980 0 0 {name=C3_180 model=cap_mim_m3_1 W=11.5 L=11.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 950 0 0 {name=l88 sig_type=std_logic lab=s2_90}
C {devices/lab_pin.sym} 1300 1010 0 0 {name=l89 sig_type=std_logic lab=s3_180}
T {pole 0.39 GHz with 1.5k} 1320 1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1560 980 0 0 {name=R3_270
W=1.41
L=5.31
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 950 0 0 {name=l90 sig_type=std_logic lab=s2_270}
C {devices/lab_pin.sym} 1560 1010 0 0 {name=l91 sig_type=std_logic lab=s3_270}
C {devices/lab_pin.sym} 1540 980 0 0 {name=l92 sig_type=std_logic lab=vss}
T {1.5k, same in every stage} 1580 1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 980 0 0 {name=C3_270 model=cap_mim_m3_1 W=11.5 L=11.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 950 0 0 {name=l93 sig_type=std_logic lab=s2_180}
C {devices/lab_pin.sym} 1820 1010 0 0 {name=l94 sig_type=std_logic lab=s3_270}
T {pole 0.39 GHz with 1.5k} 1840 1020 0 0 0.15 0.15 {}
T {output ip: series capacitor, trim bank and load} 0 1350 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1440 0 0 {name=CS_IP model=cap_mim_m3_1 W=15.2 L=15.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1410 0 0 {name=l103 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l104 sig_type=std_logic lab=s3_0}
T {0.47p: w R_L Cs near 3.5 at 0.245 GHz, so the output keeps most of s3; top plate on the output, so the bottom plate's fringe loads s3} 20 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 260 1440 0 0 {name=RL_IP
W=1.41
L=20.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 1410 0 0 {name=l105 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 260 1470 0 0 {name=l106 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 240 1440 0 0 {name=l107 sig_type=std_logic lab=vss}
T {5k: light load on s3} 280 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1440 0 0 {name=CB_IP_4 model=cap_mim_m3_1 W=1.25 L=1.25 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 520 1410 0 0 {name=l108 sig_type=std_logic lab=s3_0}
C {devices/lab_pin.sym} 520 1470 0 0 {name=l109 sig_type=std_logic lab=ip_b4}
T {16 units, the same cell as every other bit, so the drawn bank stays binary} 540 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1440 0 0 {name=MS_IP_4
W=6.8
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
C {devices/lab_pin.sym} 800 1410 0 0 {name=l110 sig_type=std_logic lab=ip_b4}
C {devices/lab_pin.sym} 760 1440 0 0 {name=l111 sig_type=std_logic lab=trim_i[4]}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l112 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 800 1440 0 0 {name=l113 sig_type=std_logic lab=vss}
T {W scales with the bit, 0.85 of the first cut for less junction on the output} 810 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1440 0 0 {name=CB_IP_3 model=cap_mim_m3_1 W=1.25 L=1.25 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1410 0 0 {name=l114 sig_type=std_logic lab=s3_0}
C {devices/lab_pin.sym} 1040 1470 0 0 {name=l115 sig_type=std_logic lab=ip_b3}
T {8 unit(s) of 3.93 fF} 1060 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1440 0 0 {name=MS_IP_3
W=3.4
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
C {devices/lab_pin.sym} 1320 1410 0 0 {name=l116 sig_type=std_logic lab=ip_b3}
C {devices/lab_pin.sym} 1280 1440 0 0 {name=l117 sig_type=std_logic lab=trim_i[3]}
C {devices/lab_pin.sym} 1320 1470 0 0 {name=l118 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 1320 1440 0 0 {name=l119 sig_type=std_logic lab=vss}
T {W scales with the bit, 0.85 of the first cut for less junction on the output} 1330 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1440 0 0 {name=CB_IP_2 model=cap_mim_m3_1 W=1.25 L=1.25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1410 0 0 {name=l120 sig_type=std_logic lab=s3_0}
C {devices/lab_pin.sym} 1560 1470 0 0 {name=l121 sig_type=std_logic lab=ip_b2}
T {4 unit(s) of 3.93 fF} 1580 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 1440 0 0 {name=MS_IP_2
W=1.7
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
C {devices/lab_pin.sym} 1840 1410 0 0 {name=l122 sig_type=std_logic lab=ip_b2}
C {devices/lab_pin.sym} 1800 1440 0 0 {name=l123 sig_type=std_logic lab=trim_i[2]}
C {devices/lab_pin.sym} 1840 1470 0 0 {name=l124 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 1840 1440 0 0 {name=l125 sig_type=std_logic lab=vss}
T {W scales with the bit, 0.85 of the first cut for less junction on the output} 1850 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1640 0 0 {name=CB_IP_1 model=cap_mim_m3_1 W=1.25 L=1.25 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 0 1610 0 0 {name=l126 sig_type=std_logic lab=s3_0}
C {devices/lab_pin.sym} 0 1670 0 0 {name=l127 sig_type=std_logic lab=ip_b1}
T {2 unit(s) of 3.93 fF} 20 1680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1640 0 0 {name=MS_IP_1
W=0.85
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
C {devices/lab_pin.sym} 280 1610 0 0 {name=l128 sig_type=std_logic lab=ip_b1}
C {devices/lab_pin.sym} 240 1640 0 0 {name=l129 sig_type=std_logic lab=trim_i[1]}
C {devices/lab_pin.sym} 280 1670 0 0 {name=l130 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 280 1640 0 0 {name=l131 sig_type=std_logic lab=vss}
T {W scales with the bit, 0.85 of the first cut for less junction on the output} 290 1680 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1640 0 0 {name=CB_IP_0 model=cap_mim_m3_1 W=1.25 L=1.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1610 0 0 {name=l132 sig_type=std_logic lab=s3_0}
C {devices/lab_pin.sym} 520 1670 0 0 {name=l133 sig_type=std_logic lab=ip_b0}
T {1 unit of 3.93 fF: 1.25 um, as 1.2 um left the I side 0.05 deg short of poly_trim_margin at ss_hot, 0.3 GHz} 540 1680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1640 0 0 {name=MS_IP_0
W=0.43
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
C {devices/lab_pin.sym} 800 1610 0 0 {name=l134 sig_type=std_logic lab=ip_b0}
C {devices/lab_pin.sym} 760 1640 0 0 {name=l135 sig_type=std_logic lab=trim_i[0]}
C {devices/lab_pin.sym} 800 1670 0 0 {name=l136 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 800 1640 0 0 {name=l137 sig_type=std_logic lab=vss}
T {0.43, not a sixteenth of bit 4's 6.8: the kit's Magic generator centres the diffusion on the 5 nm grid, so 0.425 comes out 0.43} 810 1680 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1640 0 0 {name=CB_IP_5 model=cap_mim_m3_1 W=1.25 L=1.25 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1610 0 0 {name=l300 sig_type=std_logic lab=s3_0}
C {devices/lab_pin.sym} 1040 1670 0 0 {name=l301 sig_type=std_logic lab=ip_b5}
T {32 units: 63 a side reach 4 deg from zero at ss_hot, 0.3 GHz, past the error at code 0} 1060 1680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1640 0 0 {name=MS_IP_5
W=13.6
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
C {devices/lab_pin.sym} 1320 1610 0 0 {name=l302 sig_type=std_logic lab=ip_b5}
C {devices/lab_pin.sym} 1280 1640 0 0 {name=l303 sig_type=std_logic lab=trim_i[5]}
C {devices/lab_pin.sym} 1320 1670 0 0 {name=l304 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 1320 1640 0 0 {name=l305 sig_type=std_logic lab=vss}
T {W scales with the bit, drawn as two 6.8 um devices, each above its two rows} 1330 1680 0 0 0.15 0.15 {}
T {output in: series capacitor, trim bank and load} 0 1810 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1900 0 0 {name=CS_IN model=cap_mim_m3_1 W=15.2 L=15.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1870 0 0 {name=l140 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 0 1930 0 0 {name=l141 sig_type=std_logic lab=s3_180}
T {0.47p: w R_L Cs near 3.5 at 0.245 GHz, so the output keeps most of s3; top plate on the output, so the bottom plate's fringe loads s3} 20 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 260 1900 0 0 {name=RL_IN
W=1.41
L=20.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 1870 0 0 {name=l142 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 260 1930 0 0 {name=l143 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 240 1900 0 0 {name=l144 sig_type=std_logic lab=vss}
T {5k: light load on s3} 280 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1900 0 0 {name=CB_IN_4 model=cap_mim_m3_1 W=1.25 L=1.25 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 520 1870 0 0 {name=l145 sig_type=std_logic lab=s3_180}
C {devices/lab_pin.sym} 520 1930 0 0 {name=l146 sig_type=std_logic lab=in_b4}
T {16 units, the same cell as every other bit, so the drawn bank stays binary} 540 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1900 0 0 {name=MS_IN_4
W=6.8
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
C {devices/lab_pin.sym} 800 1870 0 0 {name=l147 sig_type=std_logic lab=in_b4}
C {devices/lab_pin.sym} 760 1900 0 0 {name=l148 sig_type=std_logic lab=trim_i[4]}
C {devices/lab_pin.sym} 800 1930 0 0 {name=l149 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 800 1900 0 0 {name=l150 sig_type=std_logic lab=vss}
T {W scales with the bit, 0.85 of the first cut for less junction on the output} 810 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1900 0 0 {name=CB_IN_3 model=cap_mim_m3_1 W=1.25 L=1.25 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1870 0 0 {name=l151 sig_type=std_logic lab=s3_180}
C {devices/lab_pin.sym} 1040 1930 0 0 {name=l152 sig_type=std_logic lab=in_b3}
T {8 unit(s) of 3.93 fF} 1060 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1900 0 0 {name=MS_IN_3
W=3.4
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
C {devices/lab_pin.sym} 1320 1870 0 0 {name=l153 sig_type=std_logic lab=in_b3}
C {devices/lab_pin.sym} 1280 1900 0 0 {name=l154 sig_type=std_logic lab=trim_i[3]}
C {devices/lab_pin.sym} 1320 1930 0 0 {name=l155 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1320 1900 0 0 {name=l156 sig_type=std_logic lab=vss}
T {W scales with the bit, 0.85 of the first cut for less junction on the output} 1330 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1900 0 0 {name=CB_IN_2 model=cap_mim_m3_1 W=1.25 L=1.25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1870 0 0 {name=l157 sig_type=std_logic lab=s3_180}
C {devices/lab_pin.sym} 1560 1930 0 0 {name=l158 sig_type=std_logic lab=in_b2}
T {4 unit(s) of 3.93 fF} 1580 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 1900 0 0 {name=MS_IN_2
W=1.7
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
C {devices/lab_pin.sym} 1840 1870 0 0 {name=l159 sig_type=std_logic lab=in_b2}
C {devices/lab_pin.sym} 1800 1900 0 0 {name=l160 sig_type=std_logic lab=trim_i[2]}
C {devices/lab_pin.sym} 1840 1930 0 0 {name=l161 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1840 1900 0 0 {name=l162 sig_type=std_logic lab=vss}
T {W scales with the bit, 0.85 of the first cut for less junction on the output} 1850 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2100 0 0 {name=CB_IN_1 model=cap_mim_m3_1 W=1.25 L=1.25 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 0 2070 0 0 {name=l163 sig_type=std_logic lab=s3_180}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l164 sig_type=std_logic lab=in_b1}
T {2 unit(s) of 3.93 fF} 20 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 2100 0 0 {name=MS_IN_1
W=0.85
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
C {devices/lab_pin.sym} 280 2070 0 0 {name=l165 sig_type=std_logic lab=in_b1}
C {devices/lab_pin.sym} 240 2100 0 0 {name=l166 sig_type=std_logic lab=trim_i[1]}
C {devices/lab_pin.sym} 280 2130 0 0 {name=l167 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 280 2100 0 0 {name=l168 sig_type=std_logic lab=vss}
T {W scales with the bit, 0.85 of the first cut for less junction on the output} 290 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2100 0 0 {name=CB_IN_0 model=cap_mim_m3_1 W=1.25 L=1.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 2070 0 0 {name=l169 sig_type=std_logic lab=s3_180}
C {devices/lab_pin.sym} 520 2130 0 0 {name=l170 sig_type=std_logic lab=in_b0}
T {1 unit of 3.93 fF: 1.25 um, as 1.2 um left the I side 0.05 deg short of poly_trim_margin at ss_hot, 0.3 GHz} 540 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 2100 0 0 {name=MS_IN_0
W=0.43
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
C {devices/lab_pin.sym} 800 2070 0 0 {name=l171 sig_type=std_logic lab=in_b0}
C {devices/lab_pin.sym} 760 2100 0 0 {name=l172 sig_type=std_logic lab=trim_i[0]}
C {devices/lab_pin.sym} 800 2130 0 0 {name=l173 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 800 2100 0 0 {name=l174 sig_type=std_logic lab=vss}
T {0.43, not a sixteenth of bit 4's 6.8: the kit's Magic generator centres the diffusion on the 5 nm grid, so 0.425 comes out 0.43} 810 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 2100 0 0 {name=CB_IN_5 model=cap_mim_m3_1 W=1.25 L=1.25 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 1040 2070 0 0 {name=l306 sig_type=std_logic lab=s3_180}
C {devices/lab_pin.sym} 1040 2130 0 0 {name=l307 sig_type=std_logic lab=in_b5}
T {32 units: 63 a side reach 4 deg from zero at ss_hot, 0.3 GHz, past the error at code 0} 1060 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 2100 0 0 {name=MS_IN_5
W=13.6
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
C {devices/lab_pin.sym} 1320 2070 0 0 {name=l308 sig_type=std_logic lab=in_b5}
C {devices/lab_pin.sym} 1280 2100 0 0 {name=l309 sig_type=std_logic lab=trim_i[5]}
C {devices/lab_pin.sym} 1320 2130 0 0 {name=l310 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1320 2100 0 0 {name=l311 sig_type=std_logic lab=vss}
T {W scales with the bit, drawn as two 6.8 um devices, each above its two rows} 1330 2140 0 0 0.15 0.15 {}
T {output qp: series capacitor, trim bank and load} 0 2270 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2360 0 0 {name=CS_QP model=cap_mim_m3_1 W=15.2 L=15.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2330 0 0 {name=l177 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 0 2390 0 0 {name=l178 sig_type=std_logic lab=s3_270}
T {0.47p: w R_L Cs near 3.5 at 0.245 GHz, so the output keeps most of s3; top plate on the output, so the bottom plate's fringe loads s3} 20 2400 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 260 2360 0 0 {name=RL_QP
W=1.41
L=20.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 2330 0 0 {name=l179 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 260 2390 0 0 {name=l180 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 240 2360 0 0 {name=l181 sig_type=std_logic lab=vss}
T {5k: light load on s3} 280 2400 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2360 0 0 {name=CB_QP_4 model=cap_mim_m3_1 W=1.25 L=1.25 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 520 2330 0 0 {name=l182 sig_type=std_logic lab=s3_270}
C {devices/lab_pin.sym} 520 2390 0 0 {name=l183 sig_type=std_logic lab=qp_b4}
T {16 units, the same cell as every other bit, so the drawn bank stays binary} 540 2400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 2360 0 0 {name=MS_QP_4
W=6.8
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
C {devices/lab_pin.sym} 800 2330 0 0 {name=l184 sig_type=std_logic lab=qp_b4}
C {devices/lab_pin.sym} 760 2360 0 0 {name=l185 sig_type=std_logic lab=trim_q[4]}
C {devices/lab_pin.sym} 800 2390 0 0 {name=l186 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 800 2360 0 0 {name=l187 sig_type=std_logic lab=vss}
T {W scales with the bit, 0.85 of the first cut for less junction on the output} 810 2400 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 2360 0 0 {name=CB_QP_3 model=cap_mim_m3_1 W=1.25 L=1.25 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 2330 0 0 {name=l188 sig_type=std_logic lab=s3_270}
C {devices/lab_pin.sym} 1040 2390 0 0 {name=l189 sig_type=std_logic lab=qp_b3}
T {8 unit(s) of 3.93 fF} 1060 2400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 2360 0 0 {name=MS_QP_3
W=3.4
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
C {devices/lab_pin.sym} 1320 2330 0 0 {name=l190 sig_type=std_logic lab=qp_b3}
C {devices/lab_pin.sym} 1280 2360 0 0 {name=l191 sig_type=std_logic lab=trim_q[3]}
C {devices/lab_pin.sym} 1320 2390 0 0 {name=l192 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 1320 2360 0 0 {name=l193 sig_type=std_logic lab=vss}
T {W scales with the bit, 0.85 of the first cut for less junction on the output} 1330 2400 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 2360 0 0 {name=CB_QP_2 model=cap_mim_m3_1 W=1.25 L=1.25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1560 2330 0 0 {name=l194 sig_type=std_logic lab=s3_270}
C {devices/lab_pin.sym} 1560 2390 0 0 {name=l195 sig_type=std_logic lab=qp_b2}
T {4 unit(s) of 3.93 fF} 1580 2400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 2360 0 0 {name=MS_QP_2
W=1.7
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
C {devices/lab_pin.sym} 1840 2330 0 0 {name=l196 sig_type=std_logic lab=qp_b2}
C {devices/lab_pin.sym} 1800 2360 0 0 {name=l197 sig_type=std_logic lab=trim_q[2]}
C {devices/lab_pin.sym} 1840 2390 0 0 {name=l198 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 1840 2360 0 0 {name=l199 sig_type=std_logic lab=vss}
T {W scales with the bit, 0.85 of the first cut for less junction on the output} 1850 2400 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2560 0 0 {name=CB_QP_1 model=cap_mim_m3_1 W=1.25 L=1.25 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 0 2530 0 0 {name=l200 sig_type=std_logic lab=s3_270}
C {devices/lab_pin.sym} 0 2590 0 0 {name=l201 sig_type=std_logic lab=qp_b1}
T {2 unit(s) of 3.93 fF} 20 2600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 2560 0 0 {name=MS_QP_1
W=0.85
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
C {devices/lab_pin.sym} 280 2530 0 0 {name=l202 sig_type=std_logic lab=qp_b1}
C {devices/lab_pin.sym} 240 2560 0 0 {name=l203 sig_type=std_logic lab=trim_q[1]}
C {devices/lab_pin.sym} 280 2590 0 0 {name=l204 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 280 2560 0 0 {name=l205 sig_type=std_logic lab=vss}
T {W scales with the bit, 0.85 of the first cut for less junction on the output} 290 2600 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2560 0 0 {name=CB_QP_0 model=cap_mim_m3_1 W=1.25 L=1.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 2530 0 0 {name=l206 sig_type=std_logic lab=s3_270}
C {devices/lab_pin.sym} 520 2590 0 0 {name=l207 sig_type=std_logic lab=qp_b0}
T {1 unit of 3.93 fF: 1.25 um, as 1.2 um left the I side 0.05 deg short of poly_trim_margin at ss_hot, 0.3 GHz} 540 2600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 2560 0 0 {name=MS_QP_0
W=0.43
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
C {devices/lab_pin.sym} 800 2530 0 0 {name=l208 sig_type=std_logic lab=qp_b0}
C {devices/lab_pin.sym} 760 2560 0 0 {name=l209 sig_type=std_logic lab=trim_q[0]}
C {devices/lab_pin.sym} 800 2590 0 0 {name=l210 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 800 2560 0 0 {name=l211 sig_type=std_logic lab=vss}
T {0.43, not a sixteenth of bit 4's 6.8: the kit's Magic generator centres the diffusion on the 5 nm grid, so 0.425 comes out 0.43} 810 2600 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 2560 0 0 {name=CB_QP_5 model=cap_mim_m3_1 W=1.25 L=1.25 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 1040 2530 0 0 {name=l312 sig_type=std_logic lab=s3_270}
C {devices/lab_pin.sym} 1040 2590 0 0 {name=l313 sig_type=std_logic lab=qp_b5}
T {32 units: 63 a side reach 4 deg from zero at ss_hot, 0.3 GHz, past the error at code 0} 1060 2600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 2560 0 0 {name=MS_QP_5
W=13.6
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
C {devices/lab_pin.sym} 1320 2530 0 0 {name=l314 sig_type=std_logic lab=qp_b5}
C {devices/lab_pin.sym} 1280 2560 0 0 {name=l315 sig_type=std_logic lab=trim_q[5]}
C {devices/lab_pin.sym} 1320 2590 0 0 {name=l316 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 1320 2560 0 0 {name=l317 sig_type=std_logic lab=vss}
T {W scales with the bit, drawn as two 6.8 um devices, each above its two rows} 1330 2600 0 0 0.15 0.15 {}
T {output qn: series capacitor, trim bank and load} 0 2730 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2820 0 0 {name=CS_QN model=cap_mim_m3_1 W=15.2 L=15.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2790 0 0 {name=l214 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 0 2850 0 0 {name=l215 sig_type=std_logic lab=s3_90}
T {0.47p: w R_L Cs near 3.5 at 0.245 GHz, so the output keeps most of s3; top plate on the output, so the bottom plate's fringe loads s3} 20 2860 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 260 2820 0 0 {name=RL_QN
W=1.41
L=20.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 2790 0 0 {name=l216 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 260 2850 0 0 {name=l217 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 240 2820 0 0 {name=l218 sig_type=std_logic lab=vss}
T {5k: light load on s3} 280 2860 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2820 0 0 {name=CB_QN_4 model=cap_mim_m3_1 W=1.25 L=1.25 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 520 2790 0 0 {name=l219 sig_type=std_logic lab=s3_90}
C {devices/lab_pin.sym} 520 2850 0 0 {name=l220 sig_type=std_logic lab=qn_b4}
T {16 units, the same cell as every other bit, so the drawn bank stays binary} 540 2860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 2820 0 0 {name=MS_QN_4
W=6.8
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
C {devices/lab_pin.sym} 800 2790 0 0 {name=l221 sig_type=std_logic lab=qn_b4}
C {devices/lab_pin.sym} 760 2820 0 0 {name=l222 sig_type=std_logic lab=trim_q[4]}
C {devices/lab_pin.sym} 800 2850 0 0 {name=l223 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 800 2820 0 0 {name=l224 sig_type=std_logic lab=vss}
T {W scales with the bit, 0.85 of the first cut for less junction on the output} 810 2860 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 2820 0 0 {name=CB_QN_3 model=cap_mim_m3_1 W=1.25 L=1.25 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 2790 0 0 {name=l225 sig_type=std_logic lab=s3_90}
C {devices/lab_pin.sym} 1040 2850 0 0 {name=l226 sig_type=std_logic lab=qn_b3}
T {8 unit(s) of 3.93 fF} 1060 2860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 2820 0 0 {name=MS_QN_3
W=3.4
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
C {devices/lab_pin.sym} 1320 2790 0 0 {name=l227 sig_type=std_logic lab=qn_b3}
C {devices/lab_pin.sym} 1280 2820 0 0 {name=l228 sig_type=std_logic lab=trim_q[3]}
C {devices/lab_pin.sym} 1320 2850 0 0 {name=l229 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1320 2820 0 0 {name=l230 sig_type=std_logic lab=vss}
T {W scales with the bit, 0.85 of the first cut for less junction on the output} 1330 2860 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 2820 0 0 {name=CB_QN_2 model=cap_mim_m3_1 W=1.25 L=1.25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1560 2790 0 0 {name=l231 sig_type=std_logic lab=s3_90}
C {devices/lab_pin.sym} 1560 2850 0 0 {name=l232 sig_type=std_logic lab=qn_b2}
T {4 unit(s) of 3.93 fF} 1580 2860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 2820 0 0 {name=MS_QN_2
W=1.7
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
C {devices/lab_pin.sym} 1840 2790 0 0 {name=l233 sig_type=std_logic lab=qn_b2}
C {devices/lab_pin.sym} 1800 2820 0 0 {name=l234 sig_type=std_logic lab=trim_q[2]}
C {devices/lab_pin.sym} 1840 2850 0 0 {name=l235 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1840 2820 0 0 {name=l236 sig_type=std_logic lab=vss}
T {W scales with the bit, 0.85 of the first cut for less junction on the output} 1850 2860 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3020 0 0 {name=CB_QN_1 model=cap_mim_m3_1 W=1.25 L=1.25 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 0 2990 0 0 {name=l237 sig_type=std_logic lab=s3_90}
C {devices/lab_pin.sym} 0 3050 0 0 {name=l238 sig_type=std_logic lab=qn_b1}
T {2 unit(s) of 3.93 fF} 20 3060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 3020 0 0 {name=MS_QN_1
W=0.85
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
C {devices/lab_pin.sym} 280 2990 0 0 {name=l239 sig_type=std_logic lab=qn_b1}
C {devices/lab_pin.sym} 240 3020 0 0 {name=l240 sig_type=std_logic lab=trim_q[1]}
C {devices/lab_pin.sym} 280 3050 0 0 {name=l241 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 280 3020 0 0 {name=l242 sig_type=std_logic lab=vss}
T {W scales with the bit, 0.85 of the first cut for less junction on the output} 290 3060 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 3020 0 0 {name=CB_QN_0 model=cap_mim_m3_1 W=1.25 L=1.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 2990 0 0 {name=l243 sig_type=std_logic lab=s3_90}
C {devices/lab_pin.sym} 520 3050 0 0 {name=l244 sig_type=std_logic lab=qn_b0}
T {1 unit of 3.93 fF: 1.25 um, as 1.2 um left the I side 0.05 deg short of poly_trim_margin at ss_hot, 0.3 GHz} 540 3060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 3020 0 0 {name=MS_QN_0
W=0.43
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
C {devices/lab_pin.sym} 800 2990 0 0 {name=l245 sig_type=std_logic lab=qn_b0}
C {devices/lab_pin.sym} 760 3020 0 0 {name=l246 sig_type=std_logic lab=trim_q[0]}
C {devices/lab_pin.sym} 800 3050 0 0 {name=l247 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 800 3020 0 0 {name=l248 sig_type=std_logic lab=vss}
T {0.43, not a sixteenth of bit 4's 6.8: the kit's Magic generator centres the diffusion on the 5 nm grid, so 0.425 comes out 0.43} 810 3060 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 3020 0 0 {name=CB_QN_5 model=cap_mim_m3_1 W=1.25 L=1.25 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 1040 2990 0 0 {name=l318 sig_type=std_logic lab=s3_90}
C {devices/lab_pin.sym} 1040 3050 0 0 {name=l319 sig_type=std_logic lab=qn_b5}
T {32 units: 63 a side reach 4 deg from zero at ss_hot, 0.3 GHz, past the error at code 0} 1060 3060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 3020 0 0 {name=MS_QN_5
W=13.6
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
C {devices/lab_pin.sym} 1320 2990 0 0 {name=l320 sig_type=std_logic lab=qn_b5}
C {devices/lab_pin.sym} 1280 3020 0 0 {name=l321 sig_type=std_logic lab=trim_q[5]}
C {devices/lab_pin.sym} 1320 3050 0 0 {name=l322 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1320 3020 0 0 {name=l323 sig_type=std_logic lab=vss}
T {W scales with the bit, drawn as two 6.8 um devices, each above its two rows} 1330 3060 0 0 0.15 0.15 {}
T {Bank nodes out_bN carry no wire load because each switch abuts its capacitor.} 0 3280 0 0 0.25 0.25 {}
