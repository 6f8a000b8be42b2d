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
C {devices/vsource.sym} 120 240 0 0 {name=Vid value="pwl(0 -50m 3u -50m 3.001u 10m 6u 10m 6.001u 50m 9u 50m 9.001u -10m 12u -10m)" savecurrent=false}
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
.control
set num_threads=1
tran 20n 12u

* Thresholds in parts of the supply, which is 1.0 V in the specification and 0.9 V at two crossings
meas tran supply find v(vdd) at=5.99u
let half = 0.5*supply
let top = 0.9*supply
let bottom = 0.1*supply

* delay of each edge to the crossing of half the supply
meas tran rise_at when v(out)=$&half rise=1
meas tran fall_at when v(out)=$&half fall=1 td=9u
let delay_rise_ns = 1e9*(rise_at - 3.001u)
let delay_fall_ns = 1e9*(fall_at - 9.001u)
let delay_ns = max(delay_rise_ns, delay_fall_ns)

* settled levels at +10 mV and -10 mV
meas tran high_level find v(out) at=5.99u
meas tran low_level find v(out) at=11.99u
let decides = (high_level gt top) and (low_level lt bottom)

print delay_rise_ns delay_fall_ns delay_ns decides
.endc
"}
T {comparator transient testbench. Iin is drawn out of ibias, and the inputs sit at 0.2 V +/- vid/2.} 80 -440 0 0 0.3 0.3 {}
