v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elliptic_lpf: noise bench} -700 -900 0 0 0.5 0.5 {}
T {Noise of the filter at V_C = 1.8 V with its input at the output's own common mode. The input-referred density} -700 -870 0 0 0.3 0.3 {}
T {at 10 kHz and 100 kHz (vn_10k_nv, vn_nv) and the output noise integrated from 1 kHz to 1 MHz (vout_uv) come} -700 -840 0 0 0.3 0.3 {}
T {from a sweep of 20 points a decade. A second run at 100 kHz alone writes every device's share into noise.raw,} -700 -810 0 0 0.3 0.3 {}
T {which benches/noise_groups.py --instances sums by instance and refers to the input.} -700 -780 0 0 0.3 0.3 {}
N -600 250 -600 270 {lab=vdd}
N -600 330 -600 350 {lab=GND}
N -480 250 -480 270 {lab=vc}
N -480 330 -480 350 {lab=GND}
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
N 260 250 260 270 {lab=cmh}
N 260 330 260 350 {lab=GND}
N 200 280 220 280 {lab=outp}
N 200 320 220 320 {lab=GND}
N 420 250 420 270 {lab=cm}
N 420 330 420 350 {lab=cmh}
N 360 280 380 280 {lab=outn}
N 360 320 380 320 {lab=GND}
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
C {lab_pin.sym} 260 250 0 0 {name=p24 sig_type=std_logic lab=cmh}
C {devices/gnd.sym} 260 350 0 0 {name=l25 lab=GND}
C {lab_pin.sym} 200 280 0 0 {name=p26 sig_type=std_logic lab=outp}
C {devices/gnd.sym} 200 320 0 0 {name=l27 lab=GND}
C {devices/vcvs.sym} 260 300 0 0 {name=ehalf value=0.5}
C {lab_pin.sym} 420 250 0 0 {name=p28 sig_type=std_logic lab=cm}
C {lab_pin.sym} 420 350 0 0 {name=p29 sig_type=std_logic lab=cmh}
C {lab_pin.sym} 360 280 0 0 {name=p30 sig_type=std_logic lab=outn}
C {devices/gnd.sym} 360 320 0 0 {name=l31 lab=GND}
C {devices/vcvs.sym} 420 300 0 0 {name=ecm value=0.5}
C {lab_pin.sym} -120 -20 0 0 {name=p17 sig_type=std_logic lab=inp}
C {lab_pin.sym} -120 20 0 0 {name=p18 sig_type=std_logic lab=inn}
C {lab_pin.sym} 120 -20 0 1 {name=p19 sig_type=std_logic lab=outp}
C {lab_pin.sym} 120 20 0 1 {name=p20 sig_type=std_logic lab=outn}
C {lab_pin.sym} -40 100 0 0 {name=p21 sig_type=std_logic lab=vc}
C {lab_pin.sym} 0 -100 0 0 {name=p22 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 100 0 0 {name=l23 lab=GND}
C {elliptic_lpf.sym} 0 0 0 0 {name=xdut}
C {devices/code_shown.sym} -700 -650 0 0 {name=BENCH only_toplevel=false
value="
* Defaults for a run outside the sign-off, which sets vdd, vc, models and temperature itself
.param vdd=3.3 vc=1.8
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
* A starting guess for the operating point, from which it converges without gmin stepping
.nodeset v(outp)=1.75 v(outn)=1.75 v(xdut.n1p)=1.75 v(xdut.n1n)=1.75 v(xdut.nlp)=1.75 v(xdut.nln)=1.75 v(inp)=1.75 v(inn)=1.75 v(cm)=1.75
.control
set num_threads=1
noise v(outp,outn) vsig dec 20 1k 1meg
let vout_uv = onoise_total * 1e6
print vout_uv
setplot noise1
let vn_10k_nv = inoise_spectrum[20] * 1e9
let vn_sweep_nv = inoise_spectrum[40] * 1e9
let check_10k = frequency[20]
let check_100k = frequency[40]
print vn_10k_nv check_10k check_100k
setplot
noise v(outp,outn) vsig lin 1 100k 100k 1
let vn_nv = inoise_spectrum * 1e9
print vn_nv
set filetype=ascii
write noise.raw
.endc
"}
