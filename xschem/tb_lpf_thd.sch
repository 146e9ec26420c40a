v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elliptic_lpf: thd bench} -700 -900 0 0 0.5 0.5 {}
T {0.8 Vpp and then 0.4 Vpp differential at the input, 100 kHz, V_C = 1.8 V, input at the output's own common mode.} -700 -870 0 0 0.3 0.3 {}
T {Each transient runs 20 periods, and the last 10 give thd_pct and thd_half_pct (harmonics 2 to 10 of the output),} -700 -840 0 0 0.3 0.3 {}
T {the output amplitude and the lowest and highest voltage of each wire of n1, nl and the output (F4). The operating} -700 -810 0 0 0.3 0.3 {}
T {point gives each node's floor, the lowest drain voltage that keeps the M3 and M1 devices driving it saturated} -700 -780 0 0 0.3 0.3 {}
T {(their source voltage plus V_DSsat, in one instance per node), and headroom_mv, the least margin above it.} -700 -750 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} -240 300 0 0 {name=vsig value="dc 0 ac 1 sin(0 0.4 100k)" savecurrent=false}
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
op
let n1_floor_v = max(v(xdut.xin1.m3a) + @n.xdut.xin1.xm3a1.nsg13_hv_nmos[vdss], v(xdut.xin1.m1a) + @n.xdut.xin1.xm1a1.nsg13_hv_nmos[vdss])
let nl_floor_v = max(v(xdut.x1l.m3a) + @n.xdut.x1l.xm3a1.nsg13_hv_nmos[vdss], v(xdut.x1l.m1a) + @n.xdut.x1l.xm1a1.nsg13_hv_nmos[vdss])
let out_floor_v = max(v(xdut.xl3.m3a) + @n.xdut.xl3.xm3a1.nsg13_hv_nmos[vdss], v(xdut.xl3.m1a) + @n.xdut.xl3.xm1a1.nsg13_hv_nmos[vdss])
print n1_floor_v nl_floor_v out_floor_v
set f1 = $&n1_floor_v
set fl = $&nl_floor_v
set f3 = $&out_floor_v
alter @vsig[sin] = [ 0 0.2 100k ]
tran 20n 200u
  linearize v(outp) v(outn) v(xdut.n1p) v(xdut.n1n) v(xdut.nlp) v(xdut.nln)
  let first = 5000
  let stop = 9999
  let tw = time[first,stop]
  let w = 2 * pi * 100k
  let x = v(outp)[first,stop] - v(outn)[first,stop]
  let a1 = 2 * mean(x * cos(w * tw))
  let b1 = 2 * mean(x * sin(w * tw))
  let h = 0
  foreach k 2 3 4 5 6 7 8 9 10
    let ak = 2 * mean(x * cos($k * w * tw))
    let bk = 2 * mean(x * sin($k * w * tw))
    let h = h + ak * ak + bk * bk
  end
  let thd = 100 * sqrt(h / (a1 * a1 + b1 * b1))
  let out_pp = 2 * sqrt(a1 * a1 + b1 * b1)
let thd_half_pct = thd
print thd_half_pct
alter @vsig[sin] = [ 0 0.4 100k ]
tran 20n 200u
  linearize v(outp) v(outn) v(xdut.n1p) v(xdut.n1n) v(xdut.nlp) v(xdut.nln)
  let first = 5000
  let stop = 9999
  let tw = time[first,stop]
  let w = 2 * pi * 100k
  let x = v(outp)[first,stop] - v(outn)[first,stop]
  let a1 = 2 * mean(x * cos(w * tw))
  let b1 = 2 * mean(x * sin(w * tw))
  let h = 0
  foreach k 2 3 4 5 6 7 8 9 10
    let ak = 2 * mean(x * cos($k * w * tw))
    let bk = 2 * mean(x * sin($k * w * tw))
    let h = h + ak * ak + bk * bk
  end
  let thd = 100 * sqrt(h / (a1 * a1 + b1 * b1))
  let out_pp = 2 * sqrt(a1 * a1 + b1 * b1)
let thd_pct = thd
let out_pp_v = out_pp
let n1_min_v = min(minimum(v(xdut.n1p)[first,stop]), minimum(v(xdut.n1n)[first,stop]))
let n1_max_v = max(maximum(v(xdut.n1p)[first,stop]), maximum(v(xdut.n1n)[first,stop]))
let nl_min_v = min(minimum(v(xdut.nlp)[first,stop]), minimum(v(xdut.nln)[first,stop]))
let nl_max_v = max(maximum(v(xdut.nlp)[first,stop]), maximum(v(xdut.nln)[first,stop]))
let out_min_v = min(minimum(v(outp)[first,stop]), minimum(v(outn)[first,stop]))
let out_max_v = max(maximum(v(outp)[first,stop]), maximum(v(outn)[first,stop]))
let headroom_mv = min(min(n1_min_v - $f1, nl_min_v - $fl), out_min_v - $f3) * 1e3
print thd_pct out_pp_v n1_min_v n1_max_v nl_min_v nl_max_v out_min_v out_max_v headroom_mv
.endc
"}
