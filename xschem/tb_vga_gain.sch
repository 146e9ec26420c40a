v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm_vga: gain bench} -700 -900 0 0 0.5 0.5 {}
T {Differential AC drive of 1 V, inputs at the output's own common mode (ecm and ehalf). The deck sets vc1 and} -700 -870 0 0 0.3 0.3 {}
T {vc2 to each pair of 1.4 V to 2.2 V in steps of 0.2 V (alter) and writes the response from 10 kHz to 100 MHz,} -700 -840 0 0 0.3 0.3 {}
T {50 points a decade, into vga_ac_<vc1><vc2> in tenths of a volt. benches/vga_figures.py gain prints the gain} -700 -810 0 0 0.3 0.3 {}
T {at 10 kHz of every pair, gain_high_db (2.2 V, 1.4 V), gain_equal_db (1.8 V, 1.8 V), gain_low_db (1.4 V, 2.2 V)} -700 -780 0 0 0.3 0.3 {}
T {and bw_khz, the least -3 dB bandwidth of those three pairs.} -700 -750 0 0 0.3 0.3 {}
N -600 250 -600 270 {lab=vdd}
N -600 330 -600 350 {lab=GND}
N -480 250 -480 270 {lab=vc1}
N -480 330 -480 350 {lab=GND}
N -360 250 -360 270 {lab=vc2}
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
N -40 80 -40 100 {lab=vc1}
N 40 80 40 100 {lab=vc2}
N 0 -100 0 -80 {lab=vdd}
N 0 80 0 100 {lab=GND}
C {lab_pin.sym} -600 250 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -600 350 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} -600 300 0 0 {name=vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -480 250 0 0 {name=p3 sig_type=std_logic lab=vc1}
C {devices/gnd.sym} -480 350 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} -480 300 0 0 {name=vc1v value="1.8" savecurrent=false}
C {lab_pin.sym} -360 250 0 0 {name=p5 sig_type=std_logic lab=vc2}
C {devices/gnd.sym} -360 350 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} -360 300 0 0 {name=vc2v value="1.8" savecurrent=false}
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
C {lab_pin.sym} -40 100 0 0 {name=p21 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 40 100 0 1 {name=p32 sig_type=std_logic lab=vc2}
C {lab_pin.sym} 0 -100 0 0 {name=p22 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 100 0 0 {name=l23 lab=GND}
C {gm_vga.sym} 0 0 0 0 {name=xdut}
C {devices/code_shown.sym} -700 -650 0 0 {name=BENCH only_toplevel=false
value="
* Defaults for a run outside the sign-off, which sets vdd, models and temperature itself
.param vdd=3.3
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
* A starting guess for the operating point
.nodeset v(outp)=1.75 v(outn)=1.75 v(inp)=1.75 v(inn)=1.75 v(cm)=1.75
.control
set num_threads=1
set wr_singlescale
foreach a 14 16 18 20 22
  foreach b 14 16 18 20 22
    let va = $a / 10
    let vb = $b / 10
    alter vc1v dc = $&va
    alter vc2v dc = $&vb
    ac dec 50 10k 100meg
    let vout = v(outp) - v(outn)
    wrdata vga_ac_$a$b vout
  end
end
.endc
"}
