v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm_vga: Gm-ratio VGA from two gmc_integrator instances} -400 -400 0 0 0.5 0.5 {}
T {xin drives the joined outputs. xload reads them crosswise (inp from outn), which makes it a load of 1/g_m2,} -400 -360 0 0 0.3 0.3 {}
T {so the gain is g_m(vc1) / g_m(vc2).} -400 -330 0 0 0.3 0.3 {}
N -100 -20 -120 -20 {lab=inp}
N -100 20 -120 20 {lab=inn}
N 100 -20 120 -20 {lab=outp}
N 100 20 120 20 {lab=outn}
N -40 80 -40 100 {lab=vc1}
N 0 -80 0 -100 {lab=vdd}
N 0 80 0 100 {lab=vss}
N 300 -20 280 -20 {lab=outn}
N 300 20 280 20 {lab=outp}
N 500 -20 520 -20 {lab=outp}
N 500 20 520 20 {lab=outn}
N 360 80 360 100 {lab=vc2}
N 400 -80 400 -100 {lab=vdd}
N 400 80 400 100 {lab=vss}
C {ipin.sym} -400 -260 0 0 {name=pin1 lab=inp}
C {ipin.sym} -400 -230 0 0 {name=pin2 lab=inn}
C {opin.sym} -400 -200 0 0 {name=pin3 lab=outp}
C {opin.sym} -400 -170 0 0 {name=pin4 lab=outn}
C {ipin.sym} -400 -140 0 0 {name=pin5 lab=vc1}
C {ipin.sym} -400 -110 0 0 {name=pin6 lab=vc2}
C {iopin.sym} -400 -80 0 0 {name=pin7 lab=vdd}
C {iopin.sym} -400 -50 0 0 {name=pin8 lab=vss}
C {lab_pin.sym} -120 -20 0 0 {name=p1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -120 20 0 0 {name=p2 sig_type=std_logic lab=inn}
C {lab_pin.sym} 120 -20 0 1 {name=p3 sig_type=std_logic lab=outp}
C {lab_pin.sym} 120 20 0 1 {name=p4 sig_type=std_logic lab=outn}
C {lab_pin.sym} -40 100 0 0 {name=p5 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 0 -100 0 0 {name=p6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 100 0 0 {name=p7 sig_type=std_logic lab=vss}
C {gmc_integrator.sym} 0 0 0 0 {name=xin}
C {lab_pin.sym} 280 -20 0 0 {name=p8 sig_type=std_logic lab=outn}
C {lab_pin.sym} 280 20 0 0 {name=p9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 -20 0 1 {name=p10 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 20 0 1 {name=p11 sig_type=std_logic lab=outn}
C {lab_pin.sym} 360 100 0 0 {name=p12 sig_type=std_logic lab=vc2}
C {lab_pin.sym} 400 -100 0 0 {name=p13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 100 0 0 {name=p14 sig_type=std_logic lab=vss}
C {gmc_integrator.sym} 400 0 0 0 {name=xload}
