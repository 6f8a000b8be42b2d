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
N 180 0 150 0 {lab=vb}
N 360 -30 360 -70 {lab=vdd}
N 360 0 400 0 {lab=in}
N 360 30 360 70 {lab=in}
N 320 0 290 0 {lab=vb}
N 500 -30 500 -70 {lab=vdd}
N 500 0 540 0 {lab=in}
N 500 30 500 70 {lab=in}
N 460 0 430 0 {lab=vb}
N 640 -30 640 -70 {lab=vdd}
N 640 0 680 0 {lab=in}
N 640 30 640 70 {lab=in}
N 600 0 570 0 {lab=vb}
N 860 -30 860 -70 {lab=vdd}
N 860 0 900 0 {lab=in}
N 860 30 860 70 {lab=out}
N 820 0 790 0 {lab=vb}
N 1000 -30 1000 -70 {lab=vdd}
N 1000 0 1040 0 {lab=in}
N 1000 30 1000 70 {lab=out}
N 960 0 930 0 {lab=vb}
N 1140 -30 1140 -70 {lab=vdd}
N 1140 0 1180 0 {lab=in}
N 1140 30 1140 70 {lab=out}
N 1100 0 1070 0 {lab=vb}
N 1280 -30 1280 -70 {lab=vdd}
N 1280 0 1320 0 {lab=in}
N 1280 30 1280 70 {lab=out}
N 1240 0 1210 0 {lab=vb}
C {devices/lab_pin.sym} 220 -70 3 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 0 0 1 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 220 70 1 0 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 150 0 0 0 {name=l4 sig_type=std_logic lab=vb}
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
C {devices/lab_pin.sym} 290 0 0 0 {name=l8 sig_type=std_logic lab=vb}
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
C {devices/lab_pin.sym} 430 0 0 0 {name=l12 sig_type=std_logic lab=vb}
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
C {devices/lab_pin.sym} 570 0 0 0 {name=l16 sig_type=std_logic lab=vb}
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
C {devices/lab_pin.sym} 790 0 0 0 {name=l20 sig_type=std_logic lab=vb}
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
C {devices/lab_pin.sym} 930 0 0 0 {name=l24 sig_type=std_logic lab=vb}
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
C {devices/lab_pin.sym} 1070 0 0 0 {name=l28 sig_type=std_logic lab=vb}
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
C {devices/lab_pin.sym} 1210 0 0 0 {name=l32 sig_type=std_logic lab=vb}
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
T {M1 and M2 are four W=20 L=5 units each, gates on vb and bodies on in.
Every unit sits in its own n-well island in layout, tied to in.
Every unit is its own instance because the kit scales mismatch with mult, not m.
vss carries no device here. It is the net of the substrate ring in layout.} 200 -320 0 0 0.3 0.3 {}
