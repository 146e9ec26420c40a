v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gmc_integrator: ac bench} -700 -900 0 0 0.5 0.5 {}
T {Open-loop gain with free outputs, inputs at 1.65 V. dc_gain_db at 1 Hz, ugf_hz where the gain is 0 dB,} -700 -870 0 0 0.3 0.3 {}
T {phase_deg there. The floating current source ix then gives the output admittance, from which} -700 -840 0 0 0.3 0.3 {}
T {cnode_pf is the capacitance of each output at f_u and gm_us the transconductance at 1 Hz.} -700 -810 0 0 0.3 0.3 {}
T {vmim with four cap_cmim of 9.08 um measures the MIM of one output alone (cmim_pf).} -700 -780 0 0 0.3 0.3 {}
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
N 260 -50 260 -30 {lab=outn}
N 260 30 260 50 {lab=outp}
N -120 -20 -100 -20 {lab=inp}
N -120 20 -100 20 {lab=inn}
N 100 -20 120 -20 {lab=outp}
N 100 20 120 20 {lab=outn}
N -40 80 -40 100 {lab=vc}
N 0 -100 0 -80 {lab=vdd}
N 0 80 0 100 {lab=GND}
N 500 250 500 270 {lab=mim}
N 500 330 500 350 {lab=GND}
N 620 250 620 270 {lab=mim}
N 620 330 620 350 {lab=GND}
N 720 250 720 270 {lab=mim}
N 720 330 720 350 {lab=GND}
N 820 250 820 270 {lab=mim}
N 820 330 820 350 {lab=GND}
N 920 250 920 270 {lab=mim}
N 920 330 920 350 {lab=GND}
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
C {lab_pin.sym} 260 -50 0 0 {name=p17 sig_type=std_logic lab=outn}
C {lab_pin.sym} 260 50 0 0 {name=p18 sig_type=std_logic lab=outp}
C {devices/isource.sym} 260 0 0 0 {name=ix value="dc 0 ac 0"}
C {lab_pin.sym} -120 -20 0 0 {name=p19 sig_type=std_logic lab=inp}
C {lab_pin.sym} -120 20 0 0 {name=p20 sig_type=std_logic lab=inn}
C {lab_pin.sym} 120 -20 0 1 {name=p21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 120 20 0 1 {name=p22 sig_type=std_logic lab=outn}
C {lab_pin.sym} -40 100 0 0 {name=p23 sig_type=std_logic lab=vc}
C {lab_pin.sym} 0 -100 0 0 {name=p24 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 100 0 0 {name=l25 lab=GND}
C {gmc_integrator.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} 500 250 0 0 {name=p26 sig_type=std_logic lab=mim}
C {devices/gnd.sym} 500 350 0 0 {name=l27 lab=GND}
C {devices/vsource.sym} 500 300 0 0 {name=vmim value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 620 250 0 0 {name=p28 sig_type=std_logic lab=mim}
C {devices/gnd.sym} 620 350 0 0 {name=l29 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 620 300 0 0 {name=XM1
model=cap_cmim
w=9.08e-06
l=9.08e-06
m=1
spiceprefix=X}
C {lab_pin.sym} 720 250 0 0 {name=p30 sig_type=std_logic lab=mim}
C {devices/gnd.sym} 720 350 0 0 {name=l31 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 720 300 0 0 {name=XM2
model=cap_cmim
w=9.08e-06
l=9.08e-06
m=1
spiceprefix=X}
C {lab_pin.sym} 820 250 0 0 {name=p32 sig_type=std_logic lab=mim}
C {devices/gnd.sym} 820 350 0 0 {name=l33 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 820 300 0 0 {name=XM3
model=cap_cmim
w=9.08e-06
l=9.08e-06
m=1
spiceprefix=X}
C {lab_pin.sym} 920 250 0 0 {name=p34 sig_type=std_logic lab=mim}
C {devices/gnd.sym} 920 350 0 0 {name=l35 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 920 300 0 0 {name=XM4
model=cap_cmim
w=9.08e-06
l=9.08e-06
m=1
spiceprefix=X}
C {devices/code_shown.sym} -700 -700 0 0 {name=BENCH only_toplevel=false
value="
* CACE template of the ac bench, generated from xschem/tb_ac.sch by cace/templates.py
* Edit the testbench and run make cace-templates-update instead of editing this file
.lib CACE\{root\}/cace/corners.lib CACE\{corner\}
.option seed=CACE\{seed=1\}
.param vdd=CACE\{vdd\} vc=CACE\{vc\}
.include CACE\{DUT_path\}
.control
set num_threads=1
ac dec 20 1 1g
let vout = v(outp) - v(outn)
meas ac dc_gain_db find vdb(vout) at=1
let phase = 180 / pi * cph(vout)
meas ac dc_phase_deg find phase at=1
meas ac ugf_hz when vdb(vout)=0
meas ac phase_deg find phase at=ugf_hz
let cmim = -imag(i(vmim)) / (2 * pi * frequency) * 1e12
meas ac cmim_pf find cmim at=ugf_hz
alter vsig ac=0
alter ix ac=1
ac dec 20 1 1g
let y = 1 / (v(outp) - v(outn))
let cnode = 2 * imag(y) / (2 * pi * frequency) * 1e12
meas ac cnode_pf find cnode at=ac1.ugf_hz
let gm_us = 2 * real(ac1.vout[0] * y[0]) * 1e6
print gm_us
setplot ac1
echo $&dc_gain_db $&ugf_hz $&phase_deg > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
