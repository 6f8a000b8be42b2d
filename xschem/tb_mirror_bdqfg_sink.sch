v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 400 -260 400 -320 {lab=vdd}
N 400 -140 400 -100 {lab=0}
N 320 -200 240 -200 {lab=in}
N 480 -200 560 -200 {lab=out}
N 560 -200 560 -180 {lab=out}
C {mirror_bdqfg.sym} 400 -200 0 0 {name=xdut}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l_vb sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 320 -160 0 0 {name=l_rst sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 400 -320 3 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 400 -100 0 0 {name=l2 lab=0}
C {devices/lab_pin.sym} 240 -200 0 0 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 560 -200 0 1 {name=l5 sig_type=std_logic lab=out}
C {devices/vsource.sym} 560 -150 0 0 {name=Vout value="0.4" savecurrent=false}
C {devices/gnd.sym} 560 -120 0 0 {name=l6 lab=0}
C {devices/vsource.sym} 120 -290 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 120 -320 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 120 -260 0 0 {name=l8 lab=0}
C {devices/isource.sym} 40 40 0 0 {name=Iref value="10u"}
C {devices/lab_pin.sym} 40 10 3 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 70 1 0 {name=l10 sig_type=std_logic lab=ref}
C {sky130_fd_pr/nfet_01v8.sym} 160 80 0 0 {name=MNC1a
L=1
W=64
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
C {devices/lab_pin.sym} 180 50 3 0 {name=l20 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 140 80 0 0 {name=l21 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 180 110 1 0 {name=l22 sig_type=std_logic lab=cas_ref}
C {devices/lab_pin.sym} 180 80 0 1 {name=l23 sig_type=std_logic lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 280 80 0 0 {name=MNC1b
L=1
W=64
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
C {devices/lab_pin.sym} 300 50 3 0 {name=l24 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 260 80 0 0 {name=l25 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 300 110 1 0 {name=l26 sig_type=std_logic lab=cas_ref}
C {devices/lab_pin.sym} 300 80 0 1 {name=l27 sig_type=std_logic lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 400 80 0 0 {name=MNC1c
L=1
W=64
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
C {devices/lab_pin.sym} 420 50 3 0 {name=l28 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 380 80 0 0 {name=l29 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 420 110 1 0 {name=l30 sig_type=std_logic lab=cas_ref}
C {devices/lab_pin.sym} 420 80 0 1 {name=l31 sig_type=std_logic lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 520 80 0 0 {name=MNC1d
L=1
W=64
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
C {devices/lab_pin.sym} 540 50 3 0 {name=l32 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 500 80 0 0 {name=l33 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 540 110 1 0 {name=l34 sig_type=std_logic lab=cas_ref}
C {devices/lab_pin.sym} 540 80 0 1 {name=l35 sig_type=std_logic lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 160 200 0 0 {name=MNB1a
L=8
W=8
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
C {devices/lab_pin.sym} 180 170 3 0 {name=l36 sig_type=std_logic lab=cas_ref}
C {devices/lab_pin.sym} 140 200 0 0 {name=l37 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 180 230 1 0 {name=l38 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 180 200 0 1 {name=l39 sig_type=std_logic lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 280 200 0 0 {name=MNB1b
L=8
W=8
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
C {devices/lab_pin.sym} 300 170 3 0 {name=l40 sig_type=std_logic lab=cas_ref}
C {devices/lab_pin.sym} 260 200 0 0 {name=l41 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 300 230 1 0 {name=l42 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 300 200 0 1 {name=l43 sig_type=std_logic lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNB1c
L=8
W=8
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
C {devices/lab_pin.sym} 420 170 3 0 {name=l44 sig_type=std_logic lab=cas_ref}
C {devices/lab_pin.sym} 380 200 0 0 {name=l45 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 420 230 1 0 {name=l46 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 420 200 0 1 {name=l47 sig_type=std_logic lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MNB1d
L=8
W=8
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
C {devices/lab_pin.sym} 540 170 3 0 {name=l48 sig_type=std_logic lab=cas_ref}
C {devices/lab_pin.sym} 500 200 0 0 {name=l49 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 540 230 1 0 {name=l50 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 540 200 0 1 {name=l51 sig_type=std_logic lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 680 80 0 0 {name=MNC2a
L=1
W=64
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
C {devices/lab_pin.sym} 700 50 3 0 {name=l52 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 660 80 0 0 {name=l53 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 700 110 1 0 {name=l54 sig_type=std_logic lab=cas_in}
C {devices/lab_pin.sym} 700 80 0 1 {name=l55 sig_type=std_logic lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 800 80 0 0 {name=MNC2b
L=1
W=64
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
C {devices/lab_pin.sym} 820 50 3 0 {name=l56 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 780 80 0 0 {name=l57 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 820 110 1 0 {name=l58 sig_type=std_logic lab=cas_in}
C {devices/lab_pin.sym} 820 80 0 1 {name=l59 sig_type=std_logic lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 920 80 0 0 {name=MNC2c
L=1
W=64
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
C {devices/lab_pin.sym} 940 50 3 0 {name=l60 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 900 80 0 0 {name=l61 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 940 110 1 0 {name=l62 sig_type=std_logic lab=cas_in}
C {devices/lab_pin.sym} 940 80 0 1 {name=l63 sig_type=std_logic lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 1040 80 0 0 {name=MNC2d
L=1
W=64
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
C {devices/lab_pin.sym} 1060 50 3 0 {name=l64 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1020 80 0 0 {name=l65 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1060 110 1 0 {name=l66 sig_type=std_logic lab=cas_in}
C {devices/lab_pin.sym} 1060 80 0 1 {name=l67 sig_type=std_logic lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 680 200 0 0 {name=MNB2a
L=8
W=8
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
C {devices/lab_pin.sym} 700 170 3 0 {name=l68 sig_type=std_logic lab=cas_in}
C {devices/lab_pin.sym} 660 200 0 0 {name=l69 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 700 230 1 0 {name=l70 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 700 200 0 1 {name=l71 sig_type=std_logic lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MNB2b
L=8
W=8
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
C {devices/lab_pin.sym} 820 170 3 0 {name=l72 sig_type=std_logic lab=cas_in}
C {devices/lab_pin.sym} 780 200 0 0 {name=l73 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 820 230 1 0 {name=l74 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 820 200 0 1 {name=l75 sig_type=std_logic lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 920 200 0 0 {name=MNB2c
L=8
W=8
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
C {devices/lab_pin.sym} 940 170 3 0 {name=l76 sig_type=std_logic lab=cas_in}
C {devices/lab_pin.sym} 900 200 0 0 {name=l77 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 940 230 1 0 {name=l78 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 940 200 0 1 {name=l79 sig_type=std_logic lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MNB2d
L=8
W=8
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
C {devices/lab_pin.sym} 1060 170 3 0 {name=l80 sig_type=std_logic lab=cas_in}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l81 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1060 230 1 0 {name=l82 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l83 sig_type=std_logic lab=0}
C {devices/code_shown.sym} 600 -40 0 0 {name=control only_toplevel=false value=".param vdd=1.0
* charge that the reset leaves on qfg, and the leakage that holds the node between the tie pfets
Rqfg_tie xdut.qfg vb 1e+09
Rtie_mid xdut.tie vb 1e+09
* reset, asserted only in the first 10 us of the start-up
Vrst rst 0 0
* replica bias: one bulk-driven unit, gate on vb, body and drain together, at M1's unit current;
* the servo holds its Vsd and never touches the mirror, so vb stays fixed in every analysis
Vbias_meter vdd replica_source 0
XMreplica replica vb replica_source replica sky130_fd_pr__pfet_01v8_lvt L=5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
Ireplica replica 0 2.5e-06
Vtarget vdd target 0.3
* integrator of the replica's error on vb, held between 0 V and the supply
Bservo 0 vb I = 0.005*(v(replica) - v(target)) - 0.1*(v(vb) - max(0, min(v(vdd), v(vb))))
Cservo vb 0 1e-09
Rservo vb 0 1e+07
.control
set num_threads=1

* copy error over the output range, against the 10 uA fed to the sink
dc Vout 0.2 0.6 0.01
let copy_error_pct = 100*vecmax(abs(i(Vout)/10u - 1))
let vin_min_mv = 1e3*vecmin(v(in))
print copy_error_pct
print vin_min_mv

* input level at 0.4 V
op
let vin_mv = 1e3*v(in)
print vin_mv
.endc
"}
T {mirror_bdqfg fed by a real bias line: a low-voltage cascode nfet_01v8 mirror sinks Iin, fed with 10 uA.
Each device is four nf = 1 instances.} 80 -440 0 0 0.3 0.3 {}
T {Generated by python -m satprim.benches from xschem/templates; edit those, not this file.} 80 -500 0 0 0.3 0.3 {}
