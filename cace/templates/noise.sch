v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gmc_integrator: noise bench} -700 -900 0 0 0.5 0.5 {}
T {Differential output noise with free outputs, referred to the differential input, at 100 kHz (vn_nv).} -700 -870 0 0 0.3 0.3 {}
T {Every device contribution goes to noise.raw, which benches/noise_groups.py sums by device group.} -700 -840 0 0 0.3 0.3 {}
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
C {lab_pin.sym} -360 250 0 0 {name=p5 sig_type=std_logic lab=cm}
C {devices/gnd.sym} -360 350 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} -360 300 0 0 {name=vcm value="1.65" savecurrent=false}
C {lab_pin.sym} -240 250 0 0 {name=p7 sig_type=std_logic lab=sig}
C {devices/gnd.sym} -240 350 0 0 {name=l8 lab=GND}
C {devices/vsource.sym} -240 300 0 0 {name=vsig value="dc 0 ac 1" savecurrent=false}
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
C {lab_pin.sym} -120 -20 0 0 {name=p17 sig_type=std_logic lab=inp}
C {lab_pin.sym} -120 20 0 0 {name=p18 sig_type=std_logic lab=inn}
C {lab_pin.sym} 120 -20 0 1 {name=p19 sig_type=std_logic lab=outp}
C {lab_pin.sym} 120 20 0 1 {name=p20 sig_type=std_logic lab=outn}
C {lab_pin.sym} -40 100 0 0 {name=p21 sig_type=std_logic lab=vc}
C {lab_pin.sym} 0 -100 0 0 {name=p22 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 100 0 0 {name=l23 lab=GND}
C {gmc_integrator.sym} 0 0 0 0 {name=xdut}
C {devices/code_shown.sym} -700 -700 0 0 {name=BENCH only_toplevel=false
value="
* CACE template of the noise bench, generated from xschem/tb_noise.sch by cace/templates.py
* Edit the testbench and run make cace-templates-update instead of editing this file
.lib CACE\{root\}/cace/corners.lib CACE\{corner\}
.option seed=CACE\{seed=1\}
.param vdd=CACE\{vdd\} vc=CACE\{vc\}
.include CACE\{DUT_path\}
.control
set num_threads=1
noise v(outp,outn) vsig lin 1 100k 100k 1
setplot noise1
let vn_nv = inoise_spectrum * 1e9
print vn_nv
set filetype=ascii
write noise.raw
let vn = vn_nv * 1e-9
echo $&vn > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
