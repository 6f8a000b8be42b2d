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
C {mirror_bdqfg.sym} 400 -200 0 0 {name=xdut}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l_vb sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 320 -160 0 0 {name=l_rst sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 400 -320 3 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 400 -100 0 0 {name=l2 lab=0}
C {devices/lab_pin.sym} 240 -200 0 0 {name=l3 sig_type=std_logic lab=in}
C {devices/isource.sym} 240 -150 0 0 {name=Iin value="dc 10u ac 1 pulse(10u 10.1u 20n 10p 10p 1 2)"}
C {devices/gnd.sym} 240 -120 0 0 {name=l4 lab=0}
C {devices/lab_pin.sym} 560 -200 0 1 {name=l5 sig_type=std_logic lab=out}
C {devices/vsource.sym} 560 -150 0 0 {name=Vout value="dc 0.4 ac 0" savecurrent=false}
C {devices/gnd.sym} 560 -120 0 0 {name=l6 lab=0}
C {devices/vsource.sym} 120 -290 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 120 -320 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 120 -260 0 0 {name=l8 lab=0}
C {devices/code_shown.sym} 80 -40 0 0 {name=control only_toplevel=false value=".param vdd=1.0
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

* Every measure below has a name of its own, so a failed one leaves no old
* value behind, and the lines that use it fail with it.

* small-signal figures at the reference frequency, and the bandwidth of
* Iout/Iin against the gain there
ac dec 100 0.001 1G
let gain = abs(i(Vout))
let zin = abs(v(in))
let coupling = abs(v(xdut.qfg)/v(in))
* quasi-floating corner, and the reference frequency a decade above it
meas ac k_high find coupling at=100k
let corner_level = k_high/sqrt(2)
meas ac qfg_corner_hz when coupling=$&corner_level rise=1
print qfg_corner_hz
let fref = 1000 + (10*qfg_corner_hz gt 1000)*(10*qfg_corner_hz - 1000)
print fref
meas ac lf_gain find gain at=$&fref
meas ac rin_ohm find zin at=$&fref
meas ac k find coupling at=$&fref
let vb_ratio = abs(v(vb)/v(in))
meas ac vb_coupling find vb_ratio at=10
let vb_coupling_ppm = 1e6*vb_coupling
print vb_coupling_ppm
let rin_kohm = rin_ohm/1e3
print lf_gain
print rin_kohm
print k
let relative_gain = gain/lf_gain
meas ac f3db_hz when relative_gain=0.7071067812 fall=1 from=$&fref
let bw_mhz = f3db_hz/1e6
print bw_mhz
set bw_ac = $&bw_mhz

* output resistance at three output levels, from .ac at 10 Hz and from a
* two-point DC slope at +-10 mV
alter @Iin[acmag]=0
alter @Vout[acmag]=1

alter @Vout[dc]=0.2
ac lin 1 10 10
let rout_0p2_mohm = 1/abs(i(Vout))/1e6
print rout_0p2_mohm
set rout_ac_0p2 = $&rout_0p2_mohm
dc Vout 0.19 0.21 0.02
let rout_dc_0p2_mohm = 0.02/(i(Vout)[0] - i(Vout)[1])/1e6
print rout_dc_0p2_mohm
set rout_dc_0p2 = $&rout_dc_0p2_mohm
let rout_agreement_0p2_pct = 100*abs($rout_ac_0p2/rout_dc_0p2_mohm - 1)
print rout_agreement_0p2_pct
set agreement_0p2 = $&rout_agreement_0p2_pct

alter @Vout[dc]=0.4
ac lin 1 10 10
let rout_0p4_mohm = 1/abs(i(Vout))/1e6
print rout_0p4_mohm
set rout_ac_0p4 = $&rout_0p4_mohm
dc Vout 0.39 0.41 0.02
let rout_dc_0p4_mohm = 0.02/(i(Vout)[0] - i(Vout)[1])/1e6
print rout_dc_0p4_mohm
set rout_dc_0p4 = $&rout_dc_0p4_mohm
let rout_agreement_0p4_pct = 100*abs($rout_ac_0p4/rout_dc_0p4_mohm - 1)
print rout_agreement_0p4_pct
set agreement_0p4 = $&rout_agreement_0p4_pct

alter @Vout[dc]=0.6
ac lin 1 10 10
let rout_0p6_mohm = 1/abs(i(Vout))/1e6
print rout_0p6_mohm
set rout_ac_0p6 = $&rout_0p6_mohm
dc Vout 0.59 0.61 0.02
let rout_dc_0p6_mohm = 0.02/(i(Vout)[0] - i(Vout)[1])/1e6
print rout_dc_0p6_mohm
set rout_dc_0p6 = $&rout_dc_0p6_mohm
let rout_agreement_0p6_pct = 100*abs($rout_ac_0p6/rout_dc_0p6_mohm - 1)
print rout_agreement_0p6_pct
set agreement_0p6 = $&rout_agreement_0p6_pct

* least Rout of each kind and worst agreement of the three levels
compose routs values $rout_ac_0p2 $rout_ac_0p4 $rout_ac_0p6
let rout_mohm = vecmin(routs)
print rout_mohm
compose routs_dc values $rout_dc_0p2 $rout_dc_0p4 $rout_dc_0p6
let rout_dc_mohm = vecmin(routs_dc)
print rout_dc_mohm
compose agreements values $agreement_0p2 $agreement_0p4 $agreement_0p6
let rout_agreement_pct = vecmax(agreements)
print rout_agreement_pct
alter @Vout[dc]=0.4

* 1 % input step at 20 ns
* The 50 ps step limit resolves the 10 to 90 % rise (about 30 ns) to better than 0.2 %.
tran 50p 400n 0 50p
meas tran iout_before find i(Vout) at=19n
meas tran iout_after find i(Vout) at=395n
let iout_10 = iout_before + 0.1*(iout_after - iout_before)
let iout_90 = iout_before + 0.9*(iout_after - iout_before)
meas tran t_10 when i(Vout)=$&iout_10 rise=1 td=20n
meas tran t_90 when i(Vout)=$&iout_90 rise=1 td=20n
let bw_step_mhz = 0.35/(t_90 - t_10)/1e6
print bw_step_mhz
let bw_agreement_pct = 100*abs(bw_step_mhz/$bw_ac - 1)
print bw_agreement_pct
.endc
"}
T {mirror_bdqfg AC and step testbench. Iin is drawn out of in, and out is held by Vout (0.2, 0.4 and 0.6 V for Rout).} 80 -440 0 0 0.3 0.3 {}
T {Generated by python -m satprim.benches from xschem/templates; edit those, not this file.} 80 -500 0 0 0.3 0.3 {}
