v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elliptic_lpf: decay bench} -700 -900 0 0 0.5 0.5 {}
T {The input is held at the output's own common mode. After an operating point, each node pair n1, nl and n3 (the} -700 -870 0 0 0.3 0.3 {}
T {output) starts 10 mV differential away from it, 5 mV on each side (.ic, set by alterparam and reset), and a} -700 -840 0 0 0.3 0.3 {}
T {transient of 60 us follows. benches/lpf_figures.py decay prints decay_us, the time after which every node stays} -700 -810 0 0 0.3 0.3 {}
T {within 1 % of the seed, and grows = 1 when a node ends further away than the seed or never settles} -700 -780 0 0 0.3 0.3 {}
T {(review cases S1 and F5).} -700 -750 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} -240 300 0 0 {name=vsig value="0" savecurrent=false}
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
* Seeded starting point of each node wire, set from the operating point below
.param ic1p=0 ic1n=0 iclp=0 icln=0 ic3p=0 ic3n=0
.ic v(xdut.n1p)=\{ic1p\} v(xdut.n1n)=\{ic1n\} v(xdut.nlp)=\{iclp\} v(xdut.nln)=\{icln\} v(outp)=\{ic3p\} v(outn)=\{ic3n\}
.control
set num_threads=1
set wr_singlescale
let seed = 0.01
op
let d1 = v(xdut.n1p) - v(xdut.n1n)
let dl = v(xdut.nlp) - v(xdut.nln)
let d3 = v(outp) - v(outn)
set d1 = $&d1
set dl = $&dl
set d3 = $&d3
let s1p = v(xdut.n1p) + seed / 2
let s1n = v(xdut.n1n) - seed / 2
let slp = v(xdut.nlp) + seed / 2
let sln = v(xdut.nln) - seed / 2
let s3p = v(outp) + seed / 2
let s3n = v(outn) - seed / 2
alterparam ic1p = $&s1p
alterparam ic1n = $&s1n
alterparam iclp = $&slp
alterparam icln = $&sln
alterparam ic3p = $&s3p
alterparam ic3n = $&s3n
reset
tran 100n 60u
let dev1 = v(xdut.n1p) - v(xdut.n1n) - $d1
let devl = v(xdut.nlp) - v(xdut.nln) - $dl
let dev3 = v(outp) - v(outn) - $d3
let seeds = dev1 * 0 + 0.01
wrdata lpf_decay.txt dev1 devl dev3 seeds
let start1_mv = dev1[0] * 1e3
print start1_mv
.endc
"}
