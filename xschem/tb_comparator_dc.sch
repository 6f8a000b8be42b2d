v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {comparator.sym} 400 -200 0 0 {name=xdut}
C {devices/lab_pin.sym} 400 -260 3 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 400 -140 0 0 {name=l2 lab=0}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l3 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l4 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 480 -200 0 1 {name=l6 sig_type=std_logic lab=out}
C {devices/vsource.sym} 120 -290 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 120 -320 3 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 120 -260 0 0 {name=l8 lab=0}
C {devices/isource.sym} 240 -30 0 0 {name=Iin value="10u"}
C {devices/lab_pin.sym} 240 -60 3 0 {name=l9 sig_type=std_logic lab=ibias}
C {devices/gnd.sym} 240 0 0 0 {name=l10 lab=0}
C {devices/capa.sym} 560 -30 0 0 {name=Cload value=20f}
C {devices/lab_pin.sym} 560 -60 3 0 {name=l11 sig_type=std_logic lab=out}
C {devices/gnd.sym} 560 0 0 0 {name=l12 lab=0}
C {devices/vsource.sym} 120 120 0 0 {name=Vcm value=0.2 savecurrent=false}
C {devices/lab_pin.sym} 120 90 3 0 {name=l13 sig_type=std_logic lab=cm}
C {devices/gnd.sym} 120 150 0 0 {name=l14 lab=0}
C {devices/vsource.sym} 120 240 0 0 {name=Vid value="0" savecurrent=false}
C {devices/lab_pin.sym} 120 210 3 0 {name=l15 sig_type=std_logic lab=vid}
C {devices/gnd.sym} 120 270 0 0 {name=l16 lab=0}
C {devices/vcvs.sym} 280 120 0 0 {name=Einp value=0.5}
C {devices/lab_pin.sym} 280 90 3 0 {name=l17 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 280 150 1 0 {name=l18 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 240 100 0 0 {name=l19 sig_type=std_logic lab=vid}
C {devices/gnd.sym} 240 140 0 0 {name=l20 lab=0}
C {devices/vcvs.sym} 280 240 0 0 {name=Einn value=-0.5}
C {devices/lab_pin.sym} 280 210 3 0 {name=l21 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 280 270 1 0 {name=l22 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 240 220 0 0 {name=l23 sig_type=std_logic lab=vid}
C {devices/gnd.sym} 240 260 0 0 {name=l24 lab=0}
C {devices/code_shown.sym} 80 480 0 0 {name=control only_toplevel=false value=".param vdd=1.0
* Replicas of one pair unit and one tail unit on copies of the cell's nets. They read vdsat, which a net
* cannot give, and their own supply keeps them out of idd_ua.
Vrep vrep 0 \{vdd\}
Epair_drain pair_drain 0 xdut.d1 0 1
Epair_gate pair_gate 0 inn 0 1
Epair_source pair_source 0 xdut.tail 0 1
Xrep_pair pair_drain pair_gate pair_source vrep sky130_fd_pr__pfet_01v8_lvt L=1.5 W=20 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
Etail_gate tail_gate 0 xdut.pb 0 1
Etail_drain tail_drain 0 xdut.tail 0 1
Xrep_tail tail_drain tail_gate vrep vrep sky130_fd_pr__pfet_01v8_lvt L=4 W=20 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1

.control
set num_threads=1

* mirror output and supply current at vid = 0
op
let mirror_out_mv = 1e3*v(xdut.nb)
let idd_ua = -i(Vdd)*1e6
let d2_idle = v(xdut.d2)
set idle = $curplot

* Offset, first-stage gain and trip point, found in three sweeps of 2 mV, 0.2 mV and 20 uV steps. A single
* 20 uV sweep over the whole range took five minutes a run on the extracted netlist.
dc Vid -30m 30m 2m
meas dc coarse_v when v(out)=0.5 rise=1
let low = coarse_v - 2.2m
let high = coarse_v + 2.2m
dc Vid $&low $&high 0.2m
meas dc medium_v when v(out)=0.5 rise=1
let low = medium_v - 0.5m
let high = medium_v + 0.5m
dc Vid $&low $&high 20u
meas dc offset_v when v(out)=0.5 rise=1
let below = offset_v - 0.2m
let above = offset_v + 0.2m
meas dc d2_below find v(xdut.d2) at=$&below
meas dc d2_above find v(xdut.d2) at=$&above
meas dc d2_trip find v(xdut.d2) when v(out)=0.5 rise=1
let d2_idle = \{$idle\}.d2_idle
let offset_mv = 1e3*offset_v
let stage_gain = (d2_below - d2_above)/0.4m
let trip_minus_idle_mv = 1e3*(d2_trip - d2_idle)
set sweep = $curplot

* headroom and tail current at balance, vdsat from the replicas
alter Vid dc = offset_v
op
let pair_vdsat = abs(@m.xrep_pair.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tail_vdsat = abs(@m.xrep_tail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pair_headroom_mv = 1e3*(v(xdut.tail) - v(xdut.d1) - pair_vdsat)
let tail_headroom_mv = 1e3*(v(vdd) - v(xdut.tail) - tail_vdsat)
let tail_ua = 8e6*i(Etail_drain)
let tail_target_ua = 10

* One print from the last plot, so that a failed step above prints no figure at all
let offset_mv = \{$sweep\}.offset_mv
let stage_gain = \{$sweep\}.stage_gain
let trip_minus_idle_mv = \{$sweep\}.trip_minus_idle_mv
let mirror_out_mv = \{$idle\}.mirror_out_mv
let idd_ua = \{$idle\}.idd_ua
print offset_mv stage_gain trip_minus_idle_mv pair_headroom_mv tail_headroom_mv tail_ua tail_target_ua mirror_out_mv idd_ua
.endc
"}
T {comparator DC testbench. Iin is drawn out of ibias, and the inputs sit at 0.2 V +/- vid/2.
The two replicas copy a pair unit and a tail unit through vcvs copies of the cell's nets.} 80 -440 0 0 0.3 0.3 {}
