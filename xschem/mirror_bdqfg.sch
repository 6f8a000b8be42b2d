v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 220 -30 220 -70 {lab=vdd}
N 220 0 260 0 {lab=in}
N 220 30 220 70 {lab=in}
N 180 0 150 0 {lab=qfg}
N 360 -30 360 -70 {lab=vdd}
N 360 0 400 0 {lab=in}
N 360 30 360 70 {lab=in}
N 320 0 290 0 {lab=qfg}
N 500 -30 500 -70 {lab=vdd}
N 500 0 540 0 {lab=in}
N 500 30 500 70 {lab=in}
N 460 0 430 0 {lab=qfg}
N 640 -30 640 -70 {lab=vdd}
N 640 0 680 0 {lab=in}
N 640 30 640 70 {lab=in}
N 600 0 570 0 {lab=qfg}
N 860 -30 860 -70 {lab=vdd}
N 860 0 900 0 {lab=in}
N 860 30 860 70 {lab=out}
N 820 0 790 0 {lab=qfg}
N 1000 -30 1000 -70 {lab=vdd}
N 1000 0 1040 0 {lab=in}
N 1000 30 1000 70 {lab=out}
N 960 0 930 0 {lab=qfg}
N 1140 -30 1140 -70 {lab=vdd}
N 1140 0 1180 0 {lab=in}
N 1140 30 1140 70 {lab=out}
N 1100 0 1070 0 {lab=qfg}
N 1280 -30 1280 -70 {lab=vdd}
N 1280 0 1320 0 {lab=in}
N 1280 30 1280 70 {lab=out}
N 1240 0 1210 0 {lab=qfg}
C {devices/lab_pin.sym} 220 -70 3 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 0 0 1 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 220 70 1 0 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 150 0 0 0 {name=l4 sig_type=std_logic lab=qfg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M1a
L=5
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
C {devices/lab_pin.sym} 360 -70 3 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 360 70 1 0 {name=l7 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 290 0 0 0 {name=l8 sig_type=std_logic lab=qfg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 0 0 0 {name=M1b
L=5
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
C {devices/lab_pin.sym} 500 -70 3 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 0 0 1 {name=l10 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 500 70 1 0 {name=l11 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 430 0 0 0 {name=l12 sig_type=std_logic lab=qfg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 0 0 0 {name=M1c
L=5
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
C {devices/lab_pin.sym} 640 -70 3 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 0 0 1 {name=l14 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 640 70 1 0 {name=l15 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 570 0 0 0 {name=l16 sig_type=std_logic lab=qfg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 0 0 0 {name=M1d
L=5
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
C {devices/lab_pin.sym} 860 -70 3 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 0 0 1 {name=l18 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 860 70 1 0 {name=l19 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 790 0 0 0 {name=l20 sig_type=std_logic lab=qfg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=M2a
L=5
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
C {devices/lab_pin.sym} 1000 -70 3 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l22 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1000 70 1 0 {name=l23 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 930 0 0 0 {name=l24 sig_type=std_logic lab=qfg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 0 0 0 {name=M2b
L=5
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
C {devices/lab_pin.sym} 1140 -70 3 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l26 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1140 70 1 0 {name=l27 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1070 0 0 0 {name=l28 sig_type=std_logic lab=qfg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 0 0 0 {name=M2c
L=5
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
C {devices/lab_pin.sym} 1280 -70 3 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l30 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1280 70 1 0 {name=l31 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1210 0 0 0 {name=l32 sig_type=std_logic lab=qfg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=M2d
L=5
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
C {devices/iopin.sym} 40 -260 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -220 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 40 -180 0 0 {name=p3 lab=in}
C {devices/iopin.sym} 40 -140 0 0 {name=p4 lab=out}
C {devices/iopin.sym} 40 -100 0 0 {name=p5 lab=vb}
C {devices/iopin.sym} 40 -60 0 0 {name=p6 lab=rst}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 240 0 0 {name=C1 model=cap_mim_m3_1 W=16.25 L=20 MF=1 spiceprefix=X}
N 200 210 200 180 {lab=qfg}
N 200 270 200 300 {lab=in}
C {devices/lab_pin.sym} 200 180 3 0 {name=lc1 sig_type=std_logic lab=qfg}
C {devices/lab_pin.sym} 200 300 1 0 {name=lc2 sig_type=std_logic lab=in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 240 0 0 {name=C2 model=cap_mim_m3_1 W=16.25 L=20 MF=1 spiceprefix=X}
N 340 210 340 180 {lab=qfg}
N 340 270 340 300 {lab=in}
C {devices/lab_pin.sym} 340 180 3 0 {name=lc3 sig_type=std_logic lab=qfg}
C {devices/lab_pin.sym} 340 300 1 0 {name=lc4 sig_type=std_logic lab=in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 240 0 0 {name=C3 model=cap_mim_m3_1 W=16.25 L=20 MF=1 spiceprefix=X}
N 480 210 480 180 {lab=qfg}
N 480 270 480 300 {lab=in}
C {devices/lab_pin.sym} 480 180 3 0 {name=lc5 sig_type=std_logic lab=qfg}
C {devices/lab_pin.sym} 480 300 1 0 {name=lc6 sig_type=std_logic lab=in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 240 0 0 {name=C4 model=cap_mim_m3_1 W=16.25 L=20 MF=1 spiceprefix=X}
N 620 210 620 180 {lab=qfg}
N 620 270 620 300 {lab=in}
C {devices/lab_pin.sym} 620 180 3 0 {name=lc7 sig_type=std_logic lab=qfg}
C {devices/lab_pin.sym} 620 300 1 0 {name=lc8 sig_type=std_logic lab=in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 240 0 0 {name=C5 model=cap_mim_m3_1 W=16.25 L=20 MF=1 spiceprefix=X}
N 760 210 760 180 {lab=qfg}
N 760 270 760 300 {lab=in}
C {devices/lab_pin.sym} 760 180 3 0 {name=lc9 sig_type=std_logic lab=qfg}
C {devices/lab_pin.sym} 760 300 1 0 {name=lc10 sig_type=std_logic lab=in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 240 0 0 {name=C6 model=cap_mim_m3_1 W=16.25 L=20 MF=1 spiceprefix=X}
N 900 210 900 180 {lab=qfg}
N 900 270 900 300 {lab=in}
C {devices/lab_pin.sym} 900 180 3 0 {name=lc11 sig_type=std_logic lab=qfg}
C {devices/lab_pin.sym} 900 300 1 0 {name=lc12 sig_type=std_logic lab=in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 240 0 0 {name=C7 model=cap_mim_m3_1 W=16.25 L=20 MF=1 spiceprefix=X}
N 1040 210 1040 180 {lab=qfg}
N 1040 270 1040 300 {lab=in}
C {devices/lab_pin.sym} 1040 180 3 0 {name=lc13 sig_type=std_logic lab=qfg}
C {devices/lab_pin.sym} 1040 300 1 0 {name=lc14 sig_type=std_logic lab=in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 240 0 0 {name=C8 model=cap_mim_m3_1 W=16.25 L=20 MF=1 spiceprefix=X}
N 1180 210 1180 180 {lab=qfg}
N 1180 270 1180 300 {lab=in}
C {devices/lab_pin.sym} 1180 180 3 0 {name=lc15 sig_type=std_logic lab=qfg}
C {devices/lab_pin.sym} 1180 300 1 0 {name=lc16 sig_type=std_logic lab=in}
N 220 470 220 430 {lab=vb}
N 220 500 260 500 {lab=vb}
N 220 530 220 570 {lab=tie}
N 180 500 150 500 {lab=vb}
C {devices/lab_pin.sym} 220 430 3 0 {name=l33 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 260 500 0 1 {name=l34 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 220 570 1 0 {name=l35 sig_type=std_logic lab=tie}
C {devices/lab_pin.sym} 150 500 0 0 {name=l36 sig_type=std_logic lab=vb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 500 0 0 {name=MT1
L=20
W=0.42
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
N 360 470 360 430 {lab=tie}
N 360 500 400 500 {lab=vb}
N 360 530 360 570 {lab=qfg}
N 320 500 290 500 {lab=vb}
C {devices/lab_pin.sym} 360 430 3 0 {name=l37 sig_type=std_logic lab=tie}
C {devices/lab_pin.sym} 400 500 0 1 {name=l38 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 360 570 1 0 {name=l39 sig_type=std_logic lab=qfg}
C {devices/lab_pin.sym} 290 500 0 0 {name=l40 sig_type=std_logic lab=vb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 500 0 0 {name=MT2
L=20
W=0.42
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
N 540 470 540 430 {lab=qfg}
N 540 500 580 500 {lab=vb}
N 540 530 540 570 {lab=vb}
N 500 500 470 500 {lab=rst}
C {devices/lab_pin.sym} 540 430 3 0 {name=l41 sig_type=std_logic lab=qfg}
C {devices/lab_pin.sym} 580 500 0 1 {name=l42 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 540 570 1 0 {name=l43 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 470 500 0 0 {name=l44 sig_type=std_logic lab=rst}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 500 0 0 {name=MR
L=0.35
W=8
nf=8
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
T {M1 and M2 are four W=20 L=5 units each, gates on the quasi-floating node qfg and bodies on in.
Every unit sits in its own n-well island in layout, tied to in, and is its own instance
because the kit scales mismatch with mult, not m.
C1 to C8 are the coupling plates drawn over the array, top plate (c0) on qfg and met3 (c1) on in.
MT1 and MT2 are the cut-off pfets that tie qfg to vb at DC, in series through tie, each with its gate,
source and body on vb, in an n-well of their own. MR, an nfet_01v8_lvt of eight 1 um fingers at L=0.35, resets
qfg to vb while rst is high, in a p-well on vb over a deep n-well on vdd. Its Vgs is 1 V - V(vb), as low as 0.32 V
at ff_hot, hence the low threshold. vss carries no device here. It is the net of the substrate ring in layout.} 200 -320 0 0 0.3 0.3 {}
