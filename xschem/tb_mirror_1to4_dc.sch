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
N 240 -200 240 -180 {lab=in}
N 480 -200 560 -200 {lab=out}
N 560 -200 560 -180 {lab=out}
C {mirror_1to4.sym} 400 -200 0 0 {name=xdut}
C {devices/lab_pin.sym} 400 -320 3 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 400 -100 0 0 {name=l2 lab=0}
C {devices/lab_pin.sym} 240 -200 0 0 {name=l3 sig_type=std_logic lab=in}
C {devices/isource.sym} 240 -150 0 0 {name=Iin value="10u"}
C {devices/gnd.sym} 240 -120 0 0 {name=l4 lab=0}
C {devices/lab_pin.sym} 560 -200 0 1 {name=l5 sig_type=std_logic lab=out}
C {devices/vsource.sym} 560 -150 0 0 {name=Vout value="0.4" savecurrent=false}
C {devices/gnd.sym} 560 -120 0 0 {name=l6 lab=0}
C {devices/vsource.sym} 120 -290 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 120 -320 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 120 -260 0 0 {name=l8 lab=0}
C {devices/code_shown.sym} 80 -40 0 0 {name=control only_toplevel=false value=".param vdd=1.0
.control
set num_threads=1

* ratio at 0.4 V, 1.0 for an exact 1:4 copy
op
let ratio_pct = 100*i(Vout)/(4*10u)
let ratio_error_pct = abs(ratio_pct - 100)
print ratio_pct
print ratio_error_pct
.endc
"}
T {mirror_1to4 DC testbench. Iin is drawn out of in, and out is held by Vout.} 80 -440 0 0 0.3 0.3 {}
