v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gmc_integrator: ac bench with the offset nulled} -700 -900 0 0 0.5 0.5 {}
T {A DC servo (esrv, gain -1000) drives the differential input until the outputs are equal, as in the offset bench,} -700 -870 0 0 0.3 0.3 {}
T {but through rsrv and csrv, whose time constant of 1e9 s opens the loop at 1 Hz. vsig adds the AC input} -700 -840 0 0 0.3 0.3 {}
T {on top of the servo's. dc_gain_db is v_out over V_inp - V_inn at 1 Hz, and vos_mv the servo's input, negated.} -700 -810 0 0 0.3 0.3 {}
N -600 250 -600 270 {lab=vdd}
N -600 330 -600 350 {lab=GND}
N -480 250 -480 270 {lab=vc}
N -480 330 -480 350 {lab=GND}
N -360 250 -360 270 {lab=cm}
N -360 330 -360 350 {lab=GND}
N -240 250 -240 270 {lab=drv}
N -240 330 -240 350 {lab=GND}
N -300 280 -280 280 {lab=outp}
N -300 320 -280 320 {lab=outn}
N -120 250 -120 270 {lab=drv}
N -120 330 -120 350 {lab=srv}
N 0 250 0 270 {lab=srv}
N 0 330 0 350 {lab=GND}
N 120 250 120 270 {lab=sig}
N 120 330 120 350 {lab=srv}
N 280 250 280 270 {lab=inp}
N 280 330 280 350 {lab=cm}
N 220 280 240 280 {lab=sig}
N 220 320 240 320 {lab=GND}
N 440 250 440 270 {lab=inn}
N 440 330 440 350 {lab=cm}
N 380 280 400 280 {lab=sig}
N 380 320 400 320 {lab=GND}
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
C {lab_pin.sym} -240 250 0 0 {name=p7 sig_type=std_logic lab=drv}
C {devices/gnd.sym} -240 350 0 0 {name=l8 lab=GND}
C {lab_pin.sym} -300 280 0 0 {name=p9 sig_type=std_logic lab=outp}
C {lab_pin.sym} -300 320 0 0 {name=p10 sig_type=std_logic lab=outn}
C {devices/vcvs.sym} -240 300 0 0 {name=esrv value=-1000}
C {lab_pin.sym} -120 250 0 0 {name=p11 sig_type=std_logic lab=drv}
C {lab_pin.sym} -120 350 0 0 {name=p12 sig_type=std_logic lab=srv}
C {devices/res.sym} -120 300 0 0 {name=rsrv value=1meg m=1}
C {lab_pin.sym} 0 250 0 0 {name=p13 sig_type=std_logic lab=srv}
C {devices/gnd.sym} 0 350 0 0 {name=l14 lab=GND}
C {devices/capa.sym} 0 300 0 0 {name=csrv value=1000 m=1}
C {lab_pin.sym} 120 250 0 0 {name=p15 sig_type=std_logic lab=sig}
C {lab_pin.sym} 120 350 0 0 {name=p16 sig_type=std_logic lab=srv}
C {devices/vsource.sym} 120 300 0 0 {name=vsig value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 280 250 0 0 {name=p17 sig_type=std_logic lab=inp}
C {lab_pin.sym} 280 350 0 0 {name=p18 sig_type=std_logic lab=cm}
C {lab_pin.sym} 220 280 0 0 {name=p19 sig_type=std_logic lab=sig}
C {devices/gnd.sym} 220 320 0 0 {name=l20 lab=GND}
C {devices/vcvs.sym} 280 300 0 0 {name=einp value=0.5}
C {lab_pin.sym} 440 250 0 0 {name=p21 sig_type=std_logic lab=inn}
C {lab_pin.sym} 440 350 0 0 {name=p22 sig_type=std_logic lab=cm}
C {lab_pin.sym} 380 280 0 0 {name=p23 sig_type=std_logic lab=sig}
C {devices/gnd.sym} 380 320 0 0 {name=l24 lab=GND}
C {devices/vcvs.sym} 440 300 0 0 {name=einn value=-0.5}
C {lab_pin.sym} -120 -20 0 0 {name=p25 sig_type=std_logic lab=inp}
C {lab_pin.sym} -120 20 0 0 {name=p26 sig_type=std_logic lab=inn}
C {lab_pin.sym} 120 -20 0 1 {name=p27 sig_type=std_logic lab=outp}
C {lab_pin.sym} 120 20 0 1 {name=p28 sig_type=std_logic lab=outn}
C {lab_pin.sym} -40 100 0 0 {name=p29 sig_type=std_logic lab=vc}
C {lab_pin.sym} 0 -100 0 0 {name=p30 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 100 0 0 {name=l31 lab=GND}
C {gmc_integrator.sym} 0 0 0 0 {name=xdut}
C {devices/code_shown.sym} -700 -700 0 0 {name=BENCH only_toplevel=false
value="
* Defaults for a run outside the sign-off, which sets vdd, vc, models and temperature itself
.param vdd=3.3 vc=1.8
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.control
set num_threads=1
op
let vos_mv = -v(sig) * 1e3
let vout_dc_mv = (v(outp) - v(outn)) * 1e3
print vos_mv vout_dc_mv
ac lin 1 1 1
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let dc_gain_db = db(gain)
let dc_phase_deg = 180 / pi * cph(gain)
print dc_gain_db dc_phase_deg
.endc
"}
