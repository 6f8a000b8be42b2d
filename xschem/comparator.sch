v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 220 -30 220 -70 {lab=nb}
N 220 0 260 0 {lab=vss}
N 220 30 220 70 {lab=vss}
N 180 0 150 0 {lab=nb}
N 360 -30 360 -70 {lab=nb}
N 360 0 400 0 {lab=vss}
N 360 30 360 70 {lab=vss}
N 320 0 290 0 {lab=nb}
N 500 -30 500 -70 {lab=nb}
N 500 0 540 0 {lab=vss}
N 500 30 500 70 {lab=vss}
N 460 0 430 0 {lab=nb}
N 640 -30 640 -70 {lab=nb}
N 640 0 680 0 {lab=vss}
N 640 30 640 70 {lab=vss}
N 600 0 570 0 {lab=nb}
N 780 -30 780 -70 {lab=nb}
N 780 0 820 0 {lab=vss}
N 780 30 780 70 {lab=vss}
N 740 0 710 0 {lab=nb}
N 920 -30 920 -70 {lab=nb}
N 920 0 960 0 {lab=vss}
N 920 30 920 70 {lab=vss}
N 880 0 850 0 {lab=nb}
N 1060 -30 1060 -70 {lab=nb}
N 1060 0 1100 0 {lab=vss}
N 1060 30 1060 70 {lab=vss}
N 1020 0 990 0 {lab=nb}
N 1200 -30 1200 -70 {lab=nb}
N 1200 0 1240 0 {lab=vss}
N 1200 30 1200 70 {lab=vss}
N 1160 0 1130 0 {lab=nb}
N 220 170 220 130 {lab=pb}
N 220 200 260 200 {lab=vss}
N 220 230 220 270 {lab=vss}
N 180 200 150 200 {lab=nb}
N 360 170 360 130 {lab=pb}
N 360 200 400 200 {lab=vss}
N 360 230 360 270 {lab=vss}
N 320 200 290 200 {lab=nb}
N 500 170 500 130 {lab=pb}
N 500 200 540 200 {lab=vss}
N 500 230 500 270 {lab=vss}
N 460 200 430 200 {lab=nb}
N 640 170 640 130 {lab=pb}
N 640 200 680 200 {lab=vss}
N 640 230 640 270 {lab=vss}
N 600 200 570 200 {lab=nb}
N 780 170 780 130 {lab=pb}
N 780 200 820 200 {lab=vss}
N 780 230 780 270 {lab=vss}
N 740 200 710 200 {lab=nb}
N 920 170 920 130 {lab=pb}
N 920 200 960 200 {lab=vss}
N 920 230 920 270 {lab=vss}
N 880 200 850 200 {lab=nb}
N 1060 170 1060 130 {lab=pb}
N 1060 200 1100 200 {lab=vss}
N 1060 230 1060 270 {lab=vss}
N 1020 200 990 200 {lab=nb}
N 1200 170 1200 130 {lab=pb}
N 1200 200 1240 200 {lab=vss}
N 1200 230 1200 270 {lab=vss}
N 1160 200 1130 200 {lab=nb}
N 220 370 220 330 {lab=vdd}
N 220 400 260 400 {lab=vdd}
N 220 430 220 470 {lab=pb}
N 180 400 150 400 {lab=pb}
N 360 370 360 330 {lab=vdd}
N 360 400 400 400 {lab=vdd}
N 360 430 360 470 {lab=pb}
N 320 400 290 400 {lab=pb}
N 500 370 500 330 {lab=vdd}
N 500 400 540 400 {lab=vdd}
N 500 430 500 470 {lab=pb}
N 460 400 430 400 {lab=pb}
N 640 370 640 330 {lab=vdd}
N 640 400 680 400 {lab=vdd}
N 640 430 640 470 {lab=pb}
N 600 400 570 400 {lab=pb}
N 780 370 780 330 {lab=vdd}
N 780 400 820 400 {lab=vdd}
N 780 430 780 470 {lab=pb}
N 740 400 710 400 {lab=pb}
N 920 370 920 330 {lab=vdd}
N 920 400 960 400 {lab=vdd}
N 920 430 920 470 {lab=pb}
N 880 400 850 400 {lab=pb}
N 1060 370 1060 330 {lab=vdd}
N 1060 400 1100 400 {lab=vdd}
N 1060 430 1060 470 {lab=pb}
N 1020 400 990 400 {lab=pb}
N 1200 370 1200 330 {lab=vdd}
N 1200 400 1240 400 {lab=vdd}
N 1200 430 1200 470 {lab=pb}
N 1160 400 1130 400 {lab=pb}
N 220 570 220 530 {lab=vdd}
N 220 600 260 600 {lab=vdd}
N 220 630 220 670 {lab=tail}
N 180 600 150 600 {lab=pb}
N 360 570 360 530 {lab=vdd}
N 360 600 400 600 {lab=vdd}
N 360 630 360 670 {lab=tail}
N 320 600 290 600 {lab=pb}
N 500 570 500 530 {lab=vdd}
N 500 600 540 600 {lab=vdd}
N 500 630 500 670 {lab=tail}
N 460 600 430 600 {lab=pb}
N 640 570 640 530 {lab=vdd}
N 640 600 680 600 {lab=vdd}
N 640 630 640 670 {lab=tail}
N 600 600 570 600 {lab=pb}
N 780 570 780 530 {lab=vdd}
N 780 600 820 600 {lab=vdd}
N 780 630 780 670 {lab=tail}
N 740 600 710 600 {lab=pb}
N 920 570 920 530 {lab=vdd}
N 920 600 960 600 {lab=vdd}
N 920 630 920 670 {lab=tail}
N 880 600 850 600 {lab=pb}
N 1060 570 1060 530 {lab=vdd}
N 1060 600 1100 600 {lab=vdd}
N 1060 630 1060 670 {lab=tail}
N 1020 600 990 600 {lab=pb}
N 1200 570 1200 530 {lab=vdd}
N 1200 600 1240 600 {lab=vdd}
N 1200 630 1200 670 {lab=tail}
N 1160 600 1130 600 {lab=pb}
N 220 770 220 730 {lab=vdd}
N 220 800 260 800 {lab=vdd}
N 220 830 220 870 {lab=out}
N 180 800 150 800 {lab=pb}
N 220 970 220 930 {lab=tail}
N 220 1000 260 1000 {lab=vdd}
N 220 1030 220 1070 {lab=d1}
N 180 1000 150 1000 {lab=inn}
N 360 970 360 930 {lab=tail}
N 360 1000 400 1000 {lab=vdd}
N 360 1030 360 1070 {lab=d1}
N 320 1000 290 1000 {lab=inn}
N 500 970 500 930 {lab=tail}
N 500 1000 540 1000 {lab=vdd}
N 500 1030 500 1070 {lab=d1}
N 460 1000 430 1000 {lab=inn}
N 640 970 640 930 {lab=tail}
N 640 1000 680 1000 {lab=vdd}
N 640 1030 640 1070 {lab=d1}
N 600 1000 570 1000 {lab=inn}
N 780 970 780 930 {lab=tail}
N 780 1000 820 1000 {lab=vdd}
N 780 1030 780 1070 {lab=d1}
N 740 1000 710 1000 {lab=inn}
N 920 970 920 930 {lab=tail}
N 920 1000 960 1000 {lab=vdd}
N 920 1030 920 1070 {lab=d1}
N 880 1000 850 1000 {lab=inn}
N 1060 970 1060 930 {lab=tail}
N 1060 1000 1100 1000 {lab=vdd}
N 1060 1030 1060 1070 {lab=d1}
N 1020 1000 990 1000 {lab=inn}
N 1200 970 1200 930 {lab=tail}
N 1200 1000 1240 1000 {lab=vdd}
N 1200 1030 1200 1070 {lab=d1}
N 1160 1000 1130 1000 {lab=inn}
N 220 1170 220 1130 {lab=tail}
N 220 1200 260 1200 {lab=vdd}
N 220 1230 220 1270 {lab=d2}
N 180 1200 150 1200 {lab=inp}
N 360 1170 360 1130 {lab=tail}
N 360 1200 400 1200 {lab=vdd}
N 360 1230 360 1270 {lab=d2}
N 320 1200 290 1200 {lab=inp}
N 500 1170 500 1130 {lab=tail}
N 500 1200 540 1200 {lab=vdd}
N 500 1230 500 1270 {lab=d2}
N 460 1200 430 1200 {lab=inp}
N 640 1170 640 1130 {lab=tail}
N 640 1200 680 1200 {lab=vdd}
N 640 1230 640 1270 {lab=d2}
N 600 1200 570 1200 {lab=inp}
N 780 1170 780 1130 {lab=tail}
N 780 1200 820 1200 {lab=vdd}
N 780 1230 780 1270 {lab=d2}
N 740 1200 710 1200 {lab=inp}
N 920 1170 920 1130 {lab=tail}
N 920 1200 960 1200 {lab=vdd}
N 920 1230 920 1270 {lab=d2}
N 880 1200 850 1200 {lab=inp}
N 1060 1170 1060 1130 {lab=tail}
N 1060 1200 1100 1200 {lab=vdd}
N 1060 1230 1060 1270 {lab=d2}
N 1020 1200 990 1200 {lab=inp}
N 1200 1170 1200 1130 {lab=tail}
N 1200 1200 1240 1200 {lab=vdd}
N 1200 1230 1200 1270 {lab=d2}
N 1160 1200 1130 1200 {lab=inp}
N 220 1370 220 1330 {lab=d1}
N 220 1400 260 1400 {lab=vss}
N 220 1430 220 1470 {lab=vss}
N 180 1400 150 1400 {lab=d1}
N 360 1370 360 1330 {lab=d1}
N 360 1400 400 1400 {lab=vss}
N 360 1430 360 1470 {lab=vss}
N 320 1400 290 1400 {lab=d1}
N 500 1370 500 1330 {lab=d1}
N 500 1400 540 1400 {lab=vss}
N 500 1430 500 1470 {lab=vss}
N 460 1400 430 1400 {lab=d1}
N 640 1370 640 1330 {lab=d1}
N 640 1400 680 1400 {lab=vss}
N 640 1430 640 1470 {lab=vss}
N 600 1400 570 1400 {lab=d1}
N 780 1370 780 1330 {lab=d1}
N 780 1400 820 1400 {lab=vss}
N 780 1430 780 1470 {lab=vss}
N 740 1400 710 1400 {lab=d1}
N 920 1370 920 1330 {lab=d1}
N 920 1400 960 1400 {lab=vss}
N 920 1430 920 1470 {lab=vss}
N 880 1400 850 1400 {lab=d1}
N 1060 1370 1060 1330 {lab=d1}
N 1060 1400 1100 1400 {lab=vss}
N 1060 1430 1060 1470 {lab=vss}
N 1020 1400 990 1400 {lab=d1}
N 1200 1370 1200 1330 {lab=d1}
N 1200 1400 1240 1400 {lab=vss}
N 1200 1430 1200 1470 {lab=vss}
N 1160 1400 1130 1400 {lab=d1}
N 220 1570 220 1530 {lab=d2}
N 220 1600 260 1600 {lab=vss}
N 220 1630 220 1670 {lab=vss}
N 180 1600 150 1600 {lab=d1}
N 360 1570 360 1530 {lab=d2}
N 360 1600 400 1600 {lab=vss}
N 360 1630 360 1670 {lab=vss}
N 320 1600 290 1600 {lab=d1}
N 500 1570 500 1530 {lab=d2}
N 500 1600 540 1600 {lab=vss}
N 500 1630 500 1670 {lab=vss}
N 460 1600 430 1600 {lab=d1}
N 640 1570 640 1530 {lab=d2}
N 640 1600 680 1600 {lab=vss}
N 640 1630 640 1670 {lab=vss}
N 600 1600 570 1600 {lab=d1}
N 780 1570 780 1530 {lab=d2}
N 780 1600 820 1600 {lab=vss}
N 780 1630 780 1670 {lab=vss}
N 740 1600 710 1600 {lab=d1}
N 920 1570 920 1530 {lab=d2}
N 920 1600 960 1600 {lab=vss}
N 920 1630 920 1670 {lab=vss}
N 880 1600 850 1600 {lab=d1}
N 1060 1570 1060 1530 {lab=d2}
N 1060 1600 1100 1600 {lab=vss}
N 1060 1630 1060 1670 {lab=vss}
N 1020 1600 990 1600 {lab=d1}
N 1200 1570 1200 1530 {lab=d2}
N 1200 1600 1240 1600 {lab=vss}
N 1200 1630 1200 1670 {lab=vss}
N 1160 1600 1130 1600 {lab=d1}
N 220 1770 220 1730 {lab=out}
N 220 1800 260 1800 {lab=vss}
N 220 1830 220 1870 {lab=vss}
N 180 1800 150 1800 {lab=d2}
C {devices/lab_pin.sym} 220 -70 3 0 {name=l1 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 260 0 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 70 1 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 150 0 0 0 {name=l4 sig_type=std_logic lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNda
L=1
W=20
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
C {devices/lab_pin.sym} 360 -70 3 0 {name=l5 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 70 1 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 290 0 0 0 {name=l8 sig_type=std_logic lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=MNdb
L=1
W=20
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
C {devices/lab_pin.sym} 500 -70 3 0 {name=l9 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 540 0 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 70 1 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 430 0 0 0 {name=l12 sig_type=std_logic lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MNdc
L=1
W=20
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
C {devices/lab_pin.sym} 640 -70 3 0 {name=l13 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 680 0 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 70 1 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 570 0 0 0 {name=l16 sig_type=std_logic lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=MNdd
L=1
W=20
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
C {devices/lab_pin.sym} 780 -70 3 0 {name=l17 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 820 0 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 70 1 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 710 0 0 0 {name=l20 sig_type=std_logic lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 760 0 0 0 {name=MNde
L=1
W=20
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
C {devices/lab_pin.sym} 920 -70 3 0 {name=l21 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 960 0 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 70 1 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 850 0 0 0 {name=l24 sig_type=std_logic lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNdf
L=1
W=20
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
C {devices/lab_pin.sym} 1060 -70 3 0 {name=l25 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 70 1 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 990 0 0 0 {name=l28 sig_type=std_logic lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MNdg
L=1
W=20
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
C {devices/lab_pin.sym} 1200 -70 3 0 {name=l29 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 70 1 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1130 0 0 0 {name=l32 sig_type=std_logic lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 1180 0 0 0 {name=MNdh
L=1
W=20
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
C {devices/lab_pin.sym} 220 130 3 0 {name=l33 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 260 200 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 270 1 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 150 200 0 0 {name=l36 sig_type=std_logic lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNma
L=1
W=20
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
C {devices/lab_pin.sym} 360 130 3 0 {name=l37 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 400 200 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 270 1 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 290 200 0 0 {name=l40 sig_type=std_logic lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 340 200 0 0 {name=MNmb
L=1
W=20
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
C {devices/lab_pin.sym} 500 130 3 0 {name=l41 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 540 200 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 270 1 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 430 200 0 0 {name=l44 sig_type=std_logic lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=MNmc
L=1
W=20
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
C {devices/lab_pin.sym} 640 130 3 0 {name=l45 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 680 200 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 270 1 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 570 200 0 0 {name=l48 sig_type=std_logic lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 620 200 0 0 {name=MNmd
L=1
W=20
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
C {devices/lab_pin.sym} 780 130 3 0 {name=l49 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 820 200 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 270 1 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 710 200 0 0 {name=l52 sig_type=std_logic lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 760 200 0 0 {name=MNme
L=1
W=20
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
C {devices/lab_pin.sym} 920 130 3 0 {name=l53 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 960 200 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 270 1 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 850 200 0 0 {name=l56 sig_type=std_logic lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MNmf
L=1
W=20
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
C {devices/lab_pin.sym} 1060 130 3 0 {name=l57 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 270 1 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 990 200 0 0 {name=l60 sig_type=std_logic lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MNmg
L=1
W=20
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
C {devices/lab_pin.sym} 1200 130 3 0 {name=l61 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1240 200 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 270 1 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1130 200 0 0 {name=l64 sig_type=std_logic lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 1180 200 0 0 {name=MNmh
L=1
W=20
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
C {devices/lab_pin.sym} 220 330 3 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 400 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 470 1 0 {name=l67 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 150 400 0 0 {name=l68 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=MPda
L=4
W=20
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
C {devices/lab_pin.sym} 360 330 3 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 400 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 470 1 0 {name=l71 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 290 400 0 0 {name=l72 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 400 0 0 {name=MPdb
L=4
W=20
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
C {devices/lab_pin.sym} 500 330 3 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 400 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 470 1 0 {name=l75 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 430 400 0 0 {name=l76 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 400 0 0 {name=MPdc
L=4
W=20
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
C {devices/lab_pin.sym} 640 330 3 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 400 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 470 1 0 {name=l79 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 570 400 0 0 {name=l80 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 400 0 0 {name=MPdd
L=4
W=20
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
C {devices/lab_pin.sym} 780 330 3 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 400 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 470 1 0 {name=l83 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 710 400 0 0 {name=l84 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 400 0 0 {name=MPde
L=4
W=20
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
C {devices/lab_pin.sym} 920 330 3 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 400 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 470 1 0 {name=l87 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 850 400 0 0 {name=l88 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 400 0 0 {name=MPdf
L=4
W=20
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
C {devices/lab_pin.sym} 1060 330 3 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 400 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 470 1 0 {name=l91 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 990 400 0 0 {name=l92 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 400 0 0 {name=MPdg
L=4
W=20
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
C {devices/lab_pin.sym} 1200 330 3 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 400 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 470 1 0 {name=l95 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1130 400 0 0 {name=l96 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 400 0 0 {name=MPdh
L=4
W=20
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
C {devices/lab_pin.sym} 220 530 3 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 600 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 670 1 0 {name=l99 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 150 600 0 0 {name=l100 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 600 0 0 {name=MPta
L=4
W=20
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
C {devices/lab_pin.sym} 360 530 3 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 600 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 670 1 0 {name=l103 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 290 600 0 0 {name=l104 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 600 0 0 {name=MPtb
L=4
W=20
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
C {devices/lab_pin.sym} 500 530 3 0 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 600 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 670 1 0 {name=l107 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 430 600 0 0 {name=l108 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 600 0 0 {name=MPtc
L=4
W=20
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
C {devices/lab_pin.sym} 640 530 3 0 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 600 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 670 1 0 {name=l111 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 570 600 0 0 {name=l112 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 600 0 0 {name=MPtd
L=4
W=20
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
C {devices/lab_pin.sym} 780 530 3 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 600 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 670 1 0 {name=l115 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 710 600 0 0 {name=l116 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 600 0 0 {name=MPte
L=4
W=20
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
C {devices/lab_pin.sym} 920 530 3 0 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 600 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 670 1 0 {name=l119 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 850 600 0 0 {name=l120 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=MPtf
L=4
W=20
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
C {devices/lab_pin.sym} 1060 530 3 0 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 600 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 670 1 0 {name=l123 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 990 600 0 0 {name=l124 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 600 0 0 {name=MPtg
L=4
W=20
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
C {devices/lab_pin.sym} 1200 530 3 0 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 600 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 670 1 0 {name=l127 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1130 600 0 0 {name=l128 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 600 0 0 {name=MPth
L=4
W=20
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
C {devices/lab_pin.sym} 220 730 3 0 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 800 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 870 1 0 {name=l131 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 150 800 0 0 {name=l132 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 800 0 0 {name=MPi
L=4
W=10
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
C {devices/lab_pin.sym} 220 930 3 0 {name=l133 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 260 1000 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 1070 1 0 {name=l135 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 150 1000 0 0 {name=l136 sig_type=std_logic lab=inn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1000 0 0 {name=MIaa
L=1.5
W=20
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
C {devices/lab_pin.sym} 360 930 3 0 {name=l137 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 400 1000 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 1070 1 0 {name=l139 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 290 1000 0 0 {name=l140 sig_type=std_logic lab=inn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 1000 0 0 {name=MIab
L=1.5
W=20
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
C {devices/lab_pin.sym} 500 930 3 0 {name=l141 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 540 1000 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 1070 1 0 {name=l143 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 430 1000 0 0 {name=l144 sig_type=std_logic lab=inn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1000 0 0 {name=MIac
L=1.5
W=20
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
C {devices/lab_pin.sym} 640 930 3 0 {name=l145 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 680 1000 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 1070 1 0 {name=l147 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 570 1000 0 0 {name=l148 sig_type=std_logic lab=inn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1000 0 0 {name=MIad
L=1.5
W=20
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
C {devices/lab_pin.sym} 780 930 3 0 {name=l149 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 1070 1 0 {name=l151 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 710 1000 0 0 {name=l152 sig_type=std_logic lab=inn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 1000 0 0 {name=MIae
L=1.5
W=20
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
C {devices/lab_pin.sym} 920 930 3 0 {name=l153 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 960 1000 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 1070 1 0 {name=l155 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 850 1000 0 0 {name=l156 sig_type=std_logic lab=inn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1000 0 0 {name=MIaf
L=1.5
W=20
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
C {devices/lab_pin.sym} 1060 930 3 0 {name=l157 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1100 1000 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 1070 1 0 {name=l159 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 990 1000 0 0 {name=l160 sig_type=std_logic lab=inn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1000 0 0 {name=MIag
L=1.5
W=20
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
C {devices/lab_pin.sym} 1200 930 3 0 {name=l161 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1240 1000 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 1070 1 0 {name=l163 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1130 1000 0 0 {name=l164 sig_type=std_logic lab=inn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 1000 0 0 {name=MIah
L=1.5
W=20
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
C {devices/lab_pin.sym} 220 1130 3 0 {name=l165 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 260 1200 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 1270 1 0 {name=l167 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 150 1200 0 0 {name=l168 sig_type=std_logic lab=inp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1200 0 0 {name=MIba
L=1.5
W=20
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
C {devices/lab_pin.sym} 360 1130 3 0 {name=l169 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 400 1200 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 1270 1 0 {name=l171 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 290 1200 0 0 {name=l172 sig_type=std_logic lab=inp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 1200 0 0 {name=MIbb
L=1.5
W=20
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
C {devices/lab_pin.sym} 500 1130 3 0 {name=l173 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 1270 1 0 {name=l175 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 430 1200 0 0 {name=l176 sig_type=std_logic lab=inp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1200 0 0 {name=MIbc
L=1.5
W=20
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
C {devices/lab_pin.sym} 640 1130 3 0 {name=l177 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 680 1200 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 1270 1 0 {name=l179 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 570 1200 0 0 {name=l180 sig_type=std_logic lab=inp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1200 0 0 {name=MIbd
L=1.5
W=20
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
C {devices/lab_pin.sym} 780 1130 3 0 {name=l181 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l182 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 1270 1 0 {name=l183 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 710 1200 0 0 {name=l184 sig_type=std_logic lab=inp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 1200 0 0 {name=MIbe
L=1.5
W=20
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
C {devices/lab_pin.sym} 920 1130 3 0 {name=l185 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 960 1200 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 1270 1 0 {name=l187 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 850 1200 0 0 {name=l188 sig_type=std_logic lab=inp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1200 0 0 {name=MIbf
L=1.5
W=20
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
C {devices/lab_pin.sym} 1060 1130 3 0 {name=l189 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1100 1200 0 1 {name=l190 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 1270 1 0 {name=l191 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 990 1200 0 0 {name=l192 sig_type=std_logic lab=inp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1200 0 0 {name=MIbg
L=1.5
W=20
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
C {devices/lab_pin.sym} 1200 1130 3 0 {name=l193 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1240 1200 0 1 {name=l194 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 1270 1 0 {name=l195 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1130 1200 0 0 {name=l196 sig_type=std_logic lab=inp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 1200 0 0 {name=MIbh
L=1.5
W=20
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
C {devices/lab_pin.sym} 220 1330 3 0 {name=l197 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 260 1400 0 1 {name=l198 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1470 1 0 {name=l199 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 150 1400 0 0 {name=l200 sig_type=std_logic lab=d1}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=MLaa
L=1
W=20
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
C {devices/lab_pin.sym} 360 1330 3 0 {name=l201 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 400 1400 0 1 {name=l202 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 1470 1 0 {name=l203 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 290 1400 0 0 {name=l204 sig_type=std_logic lab=d1}
C {sky130_fd_pr/nfet_01v8.sym} 340 1400 0 0 {name=MLab
L=1
W=20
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
C {devices/lab_pin.sym} 500 1330 3 0 {name=l205 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 540 1400 0 1 {name=l206 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 1470 1 0 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 430 1400 0 0 {name=l208 sig_type=std_logic lab=d1}
C {sky130_fd_pr/nfet_01v8.sym} 480 1400 0 0 {name=MLac
L=1
W=20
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
C {devices/lab_pin.sym} 640 1330 3 0 {name=l209 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 680 1400 0 1 {name=l210 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 1470 1 0 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 570 1400 0 0 {name=l212 sig_type=std_logic lab=d1}
C {sky130_fd_pr/nfet_01v8.sym} 620 1400 0 0 {name=MLad
L=1
W=20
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
C {devices/lab_pin.sym} 780 1330 3 0 {name=l213 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 820 1400 0 1 {name=l214 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 1470 1 0 {name=l215 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 710 1400 0 0 {name=l216 sig_type=std_logic lab=d1}
C {sky130_fd_pr/nfet_01v8.sym} 760 1400 0 0 {name=MLae
L=1
W=20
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
C {devices/lab_pin.sym} 920 1330 3 0 {name=l217 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 960 1400 0 1 {name=l218 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1470 1 0 {name=l219 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 850 1400 0 0 {name=l220 sig_type=std_logic lab=d1}
C {sky130_fd_pr/nfet_01v8.sym} 900 1400 0 0 {name=MLaf
L=1
W=20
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
C {devices/lab_pin.sym} 1060 1330 3 0 {name=l221 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1100 1400 0 1 {name=l222 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 1470 1 0 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 990 1400 0 0 {name=l224 sig_type=std_logic lab=d1}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1400 0 0 {name=MLag
L=1
W=20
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
C {devices/lab_pin.sym} 1200 1330 3 0 {name=l225 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1240 1400 0 1 {name=l226 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 1470 1 0 {name=l227 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1130 1400 0 0 {name=l228 sig_type=std_logic lab=d1}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1400 0 0 {name=MLah
L=1
W=20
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
C {devices/lab_pin.sym} 220 1530 3 0 {name=l229 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 260 1600 0 1 {name=l230 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1670 1 0 {name=l231 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 150 1600 0 0 {name=l232 sig_type=std_logic lab=d1}
C {sky130_fd_pr/nfet_01v8.sym} 200 1600 0 0 {name=MLba
L=1
W=20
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
C {devices/lab_pin.sym} 360 1530 3 0 {name=l233 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 400 1600 0 1 {name=l234 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 1670 1 0 {name=l235 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 290 1600 0 0 {name=l236 sig_type=std_logic lab=d1}
C {sky130_fd_pr/nfet_01v8.sym} 340 1600 0 0 {name=MLbb
L=1
W=20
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
C {devices/lab_pin.sym} 500 1530 3 0 {name=l237 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 540 1600 0 1 {name=l238 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 1670 1 0 {name=l239 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 430 1600 0 0 {name=l240 sig_type=std_logic lab=d1}
C {sky130_fd_pr/nfet_01v8.sym} 480 1600 0 0 {name=MLbc
L=1
W=20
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
C {devices/lab_pin.sym} 640 1530 3 0 {name=l241 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 680 1600 0 1 {name=l242 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 1670 1 0 {name=l243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 570 1600 0 0 {name=l244 sig_type=std_logic lab=d1}
C {sky130_fd_pr/nfet_01v8.sym} 620 1600 0 0 {name=MLbd
L=1
W=20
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
C {devices/lab_pin.sym} 780 1530 3 0 {name=l245 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 820 1600 0 1 {name=l246 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 1670 1 0 {name=l247 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 710 1600 0 0 {name=l248 sig_type=std_logic lab=d1}
C {sky130_fd_pr/nfet_01v8.sym} 760 1600 0 0 {name=MLbe
L=1
W=20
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
C {devices/lab_pin.sym} 920 1530 3 0 {name=l249 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 960 1600 0 1 {name=l250 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1670 1 0 {name=l251 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 850 1600 0 0 {name=l252 sig_type=std_logic lab=d1}
C {sky130_fd_pr/nfet_01v8.sym} 900 1600 0 0 {name=MLbf
L=1
W=20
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
C {devices/lab_pin.sym} 1060 1530 3 0 {name=l253 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1100 1600 0 1 {name=l254 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 1670 1 0 {name=l255 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 990 1600 0 0 {name=l256 sig_type=std_logic lab=d1}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1600 0 0 {name=MLbg
L=1
W=20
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
C {devices/lab_pin.sym} 1200 1530 3 0 {name=l257 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1240 1600 0 1 {name=l258 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 1670 1 0 {name=l259 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1130 1600 0 0 {name=l260 sig_type=std_logic lab=d1}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1600 0 0 {name=MLbh
L=1
W=20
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
C {devices/lab_pin.sym} 220 1730 3 0 {name=l261 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 260 1800 0 1 {name=l262 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1870 1 0 {name=l263 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 150 1800 0 0 {name=l264 sig_type=std_logic lab=d2}
C {sky130_fd_pr/nfet_01v8.sym} 200 1800 0 0 {name=MNi
L=1
W=20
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
C {mirror_gd.sym} 1500 0 0 0 {name=x1}
C {devices/lab_pin.sym} 1500 -60 3 0 {name=l265 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 60 1 0 {name=l266 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l267 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l268 sig_type=std_logic lab=nb}
C {devices/iopin.sym} 40 -360 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -320 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 40 -280 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} 40 -240 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} 40 -200 0 0 {name=p5 lab=out}
C {devices/iopin.sym} 40 -160 0 0 {name=p6 lab=ibias}
T {The bias leg copies mirror_gd's 10 uA into nb, pb and the tail. MPi sits on pb and carries what MNi,
an eighth of one load side, carries at balance. Every unit is its own instance because the kit scales
mismatch with mult, not m.} 200 -420 0 0 0.3 0.3 {}
