v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gmc_integrator: tune bench} -700 -900 0 0 0.5 0.5 {}
T {g_m = (Ia - Ib) / (V_inp - V_inn) from a 4 mV sweep, at V_C = 1.4, 1.8 and 2.2 V.} -700 -870 0 0 0.3 0.3 {}
T {xdut: outputs held at 1.65 V by vop and von, Ia - Ib = i(vop) - i(von).} -700 -840 0 0 0.3 0.3 {}
T {xself: outputs joined through the 0 V source vj, common mode free, inputs about the mean} -700 -810 0 0 0.3 0.3 {}
T {of its own outputs; Ia - Ib = 2 i(vj) (gm_self_cm_us).} -700 -780 0 0 0.3 0.3 {}
N -600 250 -600 270 {lab=vdd}
N -600 330 -600 350 {lab=GND}
N -480 250 -480 270 {lab=vc}
N -480 330 -480 350 {lab=GND}
N -360 250 -360 270 {lab=cm}
N -360 330 -360 350 {lab=GND}
N -240 250 -240 270 {lab=sig}
N -240 330 -240 350 {lab=GND}
N -60 250 -60 270 {lab=inp}
N -60 330 -60 350 {lab=cm}
N -120 280 -100 280 {lab=sig}
N -120 320 -100 320 {lab=GND}
N 100 250 100 270 {lab=inn}
N 100 330 100 350 {lab=cm}
N 40 280 60 280 {lab=sig}
N 40 320 60 320 {lab=GND}
N 260 -150 260 -130 {lab=outp}
N 260 -70 260 -50 {lab=GND}
N 380 -150 380 -130 {lab=outn}
N 380 -70 380 -50 {lab=GND}
N -120 -20 -100 -20 {lab=inp}
N -120 20 -100 20 {lab=inn}
N 100 -20 120 -20 {lab=outp}
N 100 20 120 20 {lab=outn}
N -40 80 -40 100 {lab=vc}
N 0 -100 0 -80 {lab=vdd}
N 0 80 0 100 {lab=GND}
N 260 450 260 470 {lab=outp2}
N 260 530 260 550 {lab=outn2}
N -120 480 -100 480 {lab=inp2}
N -120 520 -100 520 {lab=inn2}
N 100 480 120 480 {lab=outp2}
N 100 520 120 520 {lab=outn2}
N -40 580 -40 600 {lab=vc}
N 0 400 0 420 {lab=vdd}
N 0 580 0 600 {lab=GND}
N 320 250 320 270 {lab=inp2}
N 320 330 320 350 {lab=cm2}
N 260 280 280 280 {lab=sig}
N 260 320 280 320 {lab=GND}
N 480 250 480 270 {lab=inn2}
N 480 330 480 350 {lab=cm2}
N 420 280 440 280 {lab=sig}
N 420 320 440 320 {lab=GND}
N 640 250 640 270 {lab=cmh}
N 640 330 640 350 {lab=GND}
N 580 280 600 280 {lab=outp2}
N 580 320 600 320 {lab=GND}
N 800 250 800 270 {lab=cm2}
N 800 330 800 350 {lab=cmh}
N 740 280 760 280 {lab=outn2}
N 740 320 760 320 {lab=GND}
C {lab_pin.sym} -600 250 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -600 350 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} -600 300 0 0 {name=vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -480 250 0 0 {name=p3 sig_type=std_logic lab=vc}
C {devices/gnd.sym} -480 350 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} -480 300 0 0 {name=vcv value="\{vc\}" savecurrent=false}
C {lab_pin.sym} -360 250 0 0 {name=p5 sig_type=std_logic lab=cm}
C {devices/gnd.sym} -360 350 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} -360 300 0 0 {name=vcm value="1.65" savecurrent=false}
C {lab_pin.sym} -240 250 0 0 {name=p7 sig_type=std_logic lab=sig}
C {devices/gnd.sym} -240 350 0 0 {name=l8 lab=GND}
C {devices/vsource.sym} -240 300 0 0 {name=vsig value="dc 0" savecurrent=false}
C {lab_pin.sym} -60 250 0 0 {name=p9 sig_type=std_logic lab=inp}
C {lab_pin.sym} -60 350 0 0 {name=p10 sig_type=std_logic lab=cm}
C {lab_pin.sym} -120 280 0 0 {name=p11 sig_type=std_logic lab=sig}
C {devices/gnd.sym} -120 320 0 0 {name=l12 lab=GND}
C {devices/vcvs.sym} -60 300 0 0 {name=einp value=0.5}
C {lab_pin.sym} 100 250 0 0 {name=p13 sig_type=std_logic lab=inn}
C {lab_pin.sym} 100 350 0 0 {name=p14 sig_type=std_logic lab=cm}
C {lab_pin.sym} 40 280 0 0 {name=p15 sig_type=std_logic lab=sig}
C {devices/gnd.sym} 40 320 0 0 {name=l16 lab=GND}
C {devices/vcvs.sym} 100 300 0 0 {name=einn value=-0.5}
C {lab_pin.sym} 260 -150 0 0 {name=p17 sig_type=std_logic lab=outp}
C {devices/gnd.sym} 260 -50 0 0 {name=l18 lab=GND}
C {devices/vsource.sym} 260 -100 0 0 {name=vop value="1.65" savecurrent=false}
C {lab_pin.sym} 380 -150 0 0 {name=p19 sig_type=std_logic lab=outn}
C {devices/gnd.sym} 380 -50 0 0 {name=l20 lab=GND}
C {devices/vsource.sym} 380 -100 0 0 {name=von value="1.65" savecurrent=false}
C {lab_pin.sym} -120 -20 0 0 {name=p21 sig_type=std_logic lab=inp}
C {lab_pin.sym} -120 20 0 0 {name=p22 sig_type=std_logic lab=inn}
C {lab_pin.sym} 120 -20 0 1 {name=p23 sig_type=std_logic lab=outp}
C {lab_pin.sym} 120 20 0 1 {name=p24 sig_type=std_logic lab=outn}
C {lab_pin.sym} -40 100 0 0 {name=p25 sig_type=std_logic lab=vc}
C {lab_pin.sym} 0 -100 0 0 {name=p26 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 100 0 0 {name=l27 lab=GND}
C {gmc_integrator.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} 260 450 0 0 {name=p28 sig_type=std_logic lab=outp2}
C {lab_pin.sym} 260 550 0 0 {name=p29 sig_type=std_logic lab=outn2}
C {devices/vsource.sym} 260 500 0 0 {name=vj value="0" savecurrent=false}
C {lab_pin.sym} -120 480 0 0 {name=p30 sig_type=std_logic lab=inp2}
C {lab_pin.sym} -120 520 0 0 {name=p31 sig_type=std_logic lab=inn2}
C {lab_pin.sym} 120 480 0 1 {name=p32 sig_type=std_logic lab=outp2}
C {lab_pin.sym} 120 520 0 1 {name=p33 sig_type=std_logic lab=outn2}
C {lab_pin.sym} -40 600 0 0 {name=p34 sig_type=std_logic lab=vc}
C {lab_pin.sym} 0 400 0 0 {name=p35 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 600 0 0 {name=l36 lab=GND}
C {gmc_integrator.sym} 0 500 0 0 {name=xself}
C {lab_pin.sym} 320 250 0 0 {name=p37 sig_type=std_logic lab=inp2}
C {lab_pin.sym} 320 350 0 0 {name=p38 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 260 280 0 0 {name=p39 sig_type=std_logic lab=sig}
C {devices/gnd.sym} 260 320 0 0 {name=l40 lab=GND}
C {devices/vcvs.sym} 320 300 0 0 {name=einp2 value=0.5}
C {lab_pin.sym} 480 250 0 0 {name=p41 sig_type=std_logic lab=inn2}
C {lab_pin.sym} 480 350 0 0 {name=p42 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 420 280 0 0 {name=p43 sig_type=std_logic lab=sig}
C {devices/gnd.sym} 420 320 0 0 {name=l44 lab=GND}
C {devices/vcvs.sym} 480 300 0 0 {name=einn2 value=-0.5}
C {lab_pin.sym} 640 250 0 0 {name=p45 sig_type=std_logic lab=cmh}
C {devices/gnd.sym} 640 350 0 0 {name=l46 lab=GND}
C {lab_pin.sym} 580 280 0 0 {name=p47 sig_type=std_logic lab=outp2}
C {devices/gnd.sym} 580 320 0 0 {name=l48 lab=GND}
C {devices/vcvs.sym} 640 300 0 0 {name=ehalf value=0.5}
C {lab_pin.sym} 800 250 0 0 {name=p49 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 800 350 0 0 {name=p50 sig_type=std_logic lab=cmh}
C {lab_pin.sym} 740 280 0 0 {name=p51 sig_type=std_logic lab=outn2}
C {devices/gnd.sym} 740 320 0 0 {name=l52 lab=GND}
C {devices/vcvs.sym} 800 300 0 0 {name=ecm2 value=0.5}
C {devices/code_shown.sym} -700 -700 0 0 {name=BENCH only_toplevel=false
value="
* CACE template of the tune bench, generated from xschem/tb_tune.sch by cace/templates.py
* Edit the testbench and run make cace-templates-update instead of editing this file
.lib CACE\{root\}/cace/corners.lib CACE\{corner\}
.option seed=CACE\{seed=1\}
.param vdd=CACE\{vdd\} vc=CACE\{vc\}
.include CACE\{DUT_path\}
.control
set num_threads=1
dc vsig -2m 2m 2m vcv 1.4 2.2 0.4
let iout = i(vop) - i(von)
let iself = 2 * i(vj)
let gm_low = (iout[2] - iout[0]) / 4m
let gm_us = (iout[5] - iout[3]) / 4m * 1e6
let gm_high = (iout[8] - iout[6]) / 4m
let gm_self_cm_us = (iself[5] - iself[3]) / 4m * 1e6
let tune_up_pct = (gm_high * 1e6 / gm_us - 1) * 100
let tune_down_pct = (1 - gm_low * 1e6 / gm_us) * 100
print gm_us tune_up_pct tune_down_pct gm_self_cm_us
let gm = gm_us * 1e-6
let gm_self_cm = gm_self_cm_us * 1e-6
let tune_up = tune_up_pct / 100
let tune_down = tune_down_pct / 100
echo $&gm_low $&gm $&gm_high $&tune_up $&tune_down $&gm_self_cm > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
