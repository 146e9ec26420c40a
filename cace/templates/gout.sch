v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gmc_integrator: gout bench} -700 -900 0 0 0.5 0.5 {}
T {Net differential output conductance: the real part of the admittance that the floating source vx} -700 -870 0 0 0.3 0.3 {}
T {sees between the outputs at 1 Hz, sign kept, so a 10 MOhm resistor reads +100 nS.} -700 -840 0 0 0.3 0.3 {}
T {xdut has its inputs at 1.65 V (gout_ns); xself has both inputs at the mean of its own outputs} -700 -810 0 0 0.3 0.3 {}
T {(gout_self_cm_ns), as in a cascade. The outputs stay free at DC.} -700 -780 0 0 0.3 0.3 {}
N -600 250 -600 270 {lab=vdd}
N -600 330 -600 350 {lab=GND}
N -480 250 -480 270 {lab=vc}
N -480 330 -480 350 {lab=GND}
N -360 250 -360 270 {lab=inp}
N -360 330 -360 350 {lab=GND}
N -240 250 -240 270 {lab=inn}
N -240 330 -240 350 {lab=GND}
N 260 -50 260 -30 {lab=outp}
N 260 30 260 50 {lab=outn}
N -120 -20 -100 -20 {lab=inp}
N -120 20 -100 20 {lab=inn}
N 100 -20 120 -20 {lab=outp}
N 100 20 120 20 {lab=outn}
N -40 80 -40 100 {lab=vc}
N 0 -100 0 -80 {lab=vdd}
N 0 80 0 100 {lab=GND}
N -120 480 -100 480 {lab=cm2}
N -120 520 -100 520 {lab=cm2}
N 100 480 120 480 {lab=outp2}
N 100 520 120 520 {lab=outn2}
N -40 580 -40 600 {lab=vc}
N 0 400 0 420 {lab=vdd}
N 0 580 0 600 {lab=GND}
N 260 450 260 470 {lab=outp2}
N 260 530 260 550 {lab=outn2}
N 0 250 0 270 {lab=cmh}
N 0 330 0 350 {lab=GND}
N -60 280 -40 280 {lab=outp2}
N -60 320 -40 320 {lab=GND}
N 160 250 160 270 {lab=cm2}
N 160 330 160 350 {lab=cmh}
N 100 280 120 280 {lab=outn2}
N 100 320 120 320 {lab=GND}
C {lab_pin.sym} -600 250 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -600 350 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} -600 300 0 0 {name=vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -480 250 0 0 {name=p3 sig_type=std_logic lab=vc}
C {devices/gnd.sym} -480 350 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} -480 300 0 0 {name=vcv value="\{vc\}" savecurrent=false}
C {lab_pin.sym} -360 250 0 0 {name=p5 sig_type=std_logic lab=inp}
C {devices/gnd.sym} -360 350 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} -360 300 0 0 {name=vip value="1.65" savecurrent=false}
C {lab_pin.sym} -240 250 0 0 {name=p7 sig_type=std_logic lab=inn}
C {devices/gnd.sym} -240 350 0 0 {name=l8 lab=GND}
C {devices/vsource.sym} -240 300 0 0 {name=vin value="1.65" savecurrent=false}
C {lab_pin.sym} 260 -50 0 0 {name=p9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 260 50 0 0 {name=p10 sig_type=std_logic lab=outn}
C {devices/vsource.sym} 260 0 0 0 {name=vx value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} -120 -20 0 0 {name=p11 sig_type=std_logic lab=inp}
C {lab_pin.sym} -120 20 0 0 {name=p12 sig_type=std_logic lab=inn}
C {lab_pin.sym} 120 -20 0 1 {name=p13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 120 20 0 1 {name=p14 sig_type=std_logic lab=outn}
C {lab_pin.sym} -40 100 0 0 {name=p15 sig_type=std_logic lab=vc}
C {lab_pin.sym} 0 -100 0 0 {name=p16 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 100 0 0 {name=l17 lab=GND}
C {gmc_integrator.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -120 480 0 0 {name=p18 sig_type=std_logic lab=cm2}
C {lab_pin.sym} -120 520 0 0 {name=p19 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 120 480 0 1 {name=p20 sig_type=std_logic lab=outp2}
C {lab_pin.sym} 120 520 0 1 {name=p21 sig_type=std_logic lab=outn2}
C {lab_pin.sym} -40 600 0 0 {name=p22 sig_type=std_logic lab=vc}
C {lab_pin.sym} 0 400 0 0 {name=p23 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 600 0 0 {name=l24 lab=GND}
C {gmc_integrator.sym} 0 500 0 0 {name=xself}
C {lab_pin.sym} 260 450 0 0 {name=p25 sig_type=std_logic lab=outp2}
C {lab_pin.sym} 260 550 0 0 {name=p26 sig_type=std_logic lab=outn2}
C {devices/vsource.sym} 260 500 0 0 {name=vx2 value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 0 250 0 0 {name=p27 sig_type=std_logic lab=cmh}
C {devices/gnd.sym} 0 350 0 0 {name=l28 lab=GND}
C {lab_pin.sym} -60 280 0 0 {name=p29 sig_type=std_logic lab=outp2}
C {devices/gnd.sym} -60 320 0 0 {name=l30 lab=GND}
C {devices/vcvs.sym} 0 300 0 0 {name=ehalf value=0.5}
C {lab_pin.sym} 160 250 0 0 {name=p31 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 160 350 0 0 {name=p32 sig_type=std_logic lab=cmh}
C {lab_pin.sym} 100 280 0 0 {name=p33 sig_type=std_logic lab=outn2}
C {devices/gnd.sym} 100 320 0 0 {name=l34 lab=GND}
C {devices/vcvs.sym} 160 300 0 0 {name=ecm2 value=0.5}
C {devices/code_shown.sym} -700 -700 0 0 {name=BENCH only_toplevel=false
value="
* CACE template of the gout bench, generated from xschem/tb_gout.sch by cace/templates.py
* Edit the testbench and run make cace-templates-update instead of editing this file
.lib CACE\{root\}/cace/corners.lib CACE\{corner\}
.option seed=CACE\{seed=1\}
.param vdd=CACE\{vdd\} vc=CACE\{vc\}
.include CACE\{DUT_path\}
.control
set num_threads=1
ac lin 1 1 1
let gout_ns = -real(i(vx)) * 1e9
let gout_self_cm_ns = -real(i(vx2)) * 1e9
print gout_ns gout_self_cm_ns
let gout = gout_ns * 1e-9
let gout_self_cm = gout_self_cm_ns * 1e-9
echo $&gout $&gout_self_cm > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
