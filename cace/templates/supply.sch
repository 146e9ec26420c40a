v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gmc_integrator: supply bench} -700 -900 0 0 0.5 0.5 {}
T {Operating point with free outputs and inputs at 1.65 V: all current drawn from vdd (idd_ua)} -700 -870 0 0 0.3 0.3 {}
T {and the output common mode (vocm_v).} -700 -840 0 0 0.3 0.3 {}
N -600 250 -600 270 {lab=vdd}
N -600 330 -600 350 {lab=GND}
N -480 250 -480 270 {lab=vc}
N -480 330 -480 350 {lab=GND}
N -360 250 -360 270 {lab=inp}
N -360 330 -360 350 {lab=GND}
N -240 250 -240 270 {lab=inn}
N -240 330 -240 350 {lab=GND}
N -120 -20 -100 -20 {lab=inp}
N -120 20 -100 20 {lab=inn}
N 100 -20 120 -20 {lab=outp}
N 100 20 120 20 {lab=outn}
N -40 80 -40 100 {lab=vc}
N 0 -100 0 -80 {lab=vdd}
N 0 80 0 100 {lab=GND}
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
C {lab_pin.sym} -120 -20 0 0 {name=p9 sig_type=std_logic lab=inp}
C {lab_pin.sym} -120 20 0 0 {name=p10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 120 -20 0 1 {name=p11 sig_type=std_logic lab=outp}
C {lab_pin.sym} 120 20 0 1 {name=p12 sig_type=std_logic lab=outn}
C {lab_pin.sym} -40 100 0 0 {name=p13 sig_type=std_logic lab=vc}
C {lab_pin.sym} 0 -100 0 0 {name=p14 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 100 0 0 {name=l15 lab=GND}
C {gmc_integrator.sym} 0 0 0 0 {name=xdut}
C {devices/code_shown.sym} -700 -700 0 0 {name=BENCH only_toplevel=false
value="
* CACE template of the supply bench, generated from xschem/tb_supply.sch by cace/templates.py
* Edit the testbench and run make cace-templates-update instead of editing this file
.lib CACE\{root\}/cace/corners.lib CACE\{corner\}
.option seed=CACE\{seed=1\}
.param vdd=CACE\{vdd\} vc=CACE\{vc\}
.include CACE\{DUT_path\}
.control
set num_threads=1
op
let idd_ua = -i(vdd) * 1e6
let vocm_v = (v(outp) + v(outn)) / 2
print idd_ua vocm_v
let idd = idd_ua * 1e-6
echo $&idd $&vocm_v > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
