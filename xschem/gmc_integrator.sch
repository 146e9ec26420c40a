v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Negative-resistance load and triode CMFB} -560 -920 0 0 0.4 0.4 {}
T {Replica current into each output} -1000 -920 0 0 0.4 0.4 {}
T {Replica of the M3 branch} 1050 -920 0 0 0.4 0.4 {}
T {Side a} -1310 -510 0 0 0.4 0.4 {}
T {Side b} 1250 -510 0 0 0.4 0.4 {}
T {2 x 0.5 pF of cap_cmim} -75 -598 0 0 0.3 0.3 {}
T {Bias reference} -1560 -560 0 0 0.4 0.4 {}
T {Reference string R1 to R16} -1750 -30 0 0 0.3 0.3 {}
N -155 -840 -155 -830 {lab=vdd}
N -155 -770 -155 -760 {lab=s}
N -215 -800 -195 -800 {lab=outp}
N -155 -800 -65 -800 {lab=vdd}
N 155 -840 155 -830 {lab=vdd}
N 155 -770 155 -760 {lab=s}
N 195 -800 215 -800 {lab=outn}
N 65 -800 155 -800 {lab=vdd}
N -505 -680 -505 -670 {lab=s}
N -505 -610 -505 -600 {lab=outp}
N -565 -640 -545 -640 {lab=outp}
N -505 -640 -415 -640 {lab=vdd}
N -155 -680 -155 -670 {lab=s}
N -155 -610 -155 -600 {lab=outp}
N -215 -640 -195 -640 {lab=outn}
N -155 -640 -65 -640 {lab=vdd}
N 155 -680 155 -670 {lab=s}
N 155 -610 155 -600 {lab=outn}
N 195 -640 215 -640 {lab=outp}
N 65 -640 155 -640 {lab=vdd}
N 505 -680 505 -670 {lab=s}
N 505 -610 505 -600 {lab=outn}
N 545 -640 565 -640 {lab=outn}
N 415 -640 505 -640 {lab=vdd}
N -780 -840 -780 -830 {lab=vdd}
N -780 -770 -780 -760 {lab=outp}
N -840 -800 -820 -800 {lab=nr}
N -780 -800 -690 -800 {lab=vdd}
N 780 -840 780 -830 {lab=vdd}
N 780 -770 780 -760 {lab=outn}
N 820 -800 840 -800 {lab=nr}
N 690 -800 780 -800 {lab=vdd}
N 1120 -840 1120 -830 {lab=vdd}
N 1120 -770 1120 -760 {lab=nr}
N 1060 -800 1080 -800 {lab=nr}
N 1120 -800 1210 -800 {lab=vdd}
N 1120 -760 1120 -750 {lab=nr}
N 1120 -690 1120 -680 {lab=m3r}
N 1060 -720 1080 -720 {lab=vc}
N 1120 -720 1210 -720 {lab=vss}
N 1120 -680 1120 -670 {lab=m3r}
N 1120 -610 1120 -600 {lab=xr}
N 1060 -640 1080 -640 {lab=vc}
N 1120 -640 1210 -640 {lab=vss}
N 1060 -720 1060 -640 {lab=vc}
N 1120 -600 1120 -590 {lab=xr}
N 1120 -530 1120 -520 {lab=vss}
N 1060 -560 1080 -560 {lab=nref}
N 1120 -560 1210 -560 {lab=vss}
N 1370 -680 1370 -670 {lab=vdd}
N 1370 -610 1370 -600 {lab=xr}
N 1310 -640 1330 -640 {lab=ya}
N 1370 -640 1460 -640 {lab=vss}
N 1620 -680 1620 -670 {lab=vdd}
N 1620 -610 1620 -600 {lab=xr}
N 1560 -640 1580 -640 {lab=yb}
N 1620 -640 1710 -640 {lab=vss}
N -430 -440 -430 -430 {lab=outn}
N -430 -370 -430 -360 {lab=m1a}
N -490 -400 -470 -400 {lab=inp}
N -430 -400 -340 -400 {lab=vss}
N -430 -360 -430 -350 {lab=m1a}
N -430 -290 -430 -280 {lab=a}
N -490 -320 -470 -320 {lab=inp}
N -430 -320 -340 -320 {lab=vss}
N -430 -280 -430 -270 {lab=a}
N -430 -210 -430 -200 {lab=m2a}
N -490 -240 -470 -240 {lab=inp}
N -430 -240 -340 -240 {lab=vss}
N -430 -200 -430 -190 {lab=m2a}
N -430 -130 -430 -120 {lab=vss}
N -490 -160 -470 -160 {lab=inp}
N -430 -160 -340 -160 {lab=vss}
N -490 -400 -490 -320 {lab=inp}
N -490 -320 -490 -240 {lab=inp}
N -490 -240 -490 -160 {lab=inp}
N -680 -440 -680 -430 {lab=outp}
N -680 -370 -680 -360 {lab=m3a}
N -740 -400 -720 -400 {lab=vc}
N -680 -400 -590 -400 {lab=vss}
N -680 -360 -680 -350 {lab=m3a}
N -680 -290 -680 -280 {lab=xa}
N -740 -320 -720 -320 {lab=vc}
N -680 -320 -590 -320 {lab=vss}
N -740 -400 -740 -320 {lab=vc}
N -680 -280 -680 -270 {lab=xa}
N -680 -210 -680 -200 {lab=vss}
N -740 -240 -720 -240 {lab=nref}
N -680 -240 -590 -240 {lab=vss}
N -930 -360 -930 -350 {lab=vdd}
N -930 -290 -930 -280 {lab=xa}
N -990 -320 -970 -320 {lab=ya}
N -930 -320 -840 -320 {lab=vss}
N -1180 -440 -1180 -430 {lab=vdd}
N -1180 -370 -1180 -360 {lab=ya}
N -1240 -400 -1220 -400 {lab=pb}
N -1180 -400 -1090 -400 {lab=vdd}
N -1180 -360 -1180 -350 {lab=ya}
N -1180 -290 -1180 -280 {lab=vss}
N -1240 -320 -1220 -320 {lab=a}
N -1180 -320 -1090 -320 {lab=ya}
N 430 -440 430 -430 {lab=outp}
N 430 -370 430 -360 {lab=m1b}
N 470 -400 490 -400 {lab=inn}
N 340 -400 430 -400 {lab=vss}
N 430 -360 430 -350 {lab=m1b}
N 430 -290 430 -280 {lab=b}
N 470 -320 490 -320 {lab=inn}
N 340 -320 430 -320 {lab=vss}
N 430 -280 430 -270 {lab=b}
N 430 -210 430 -200 {lab=m2b}
N 470 -240 490 -240 {lab=inn}
N 340 -240 430 -240 {lab=vss}
N 430 -200 430 -190 {lab=m2b}
N 430 -130 430 -120 {lab=vss}
N 470 -160 490 -160 {lab=inn}
N 340 -160 430 -160 {lab=vss}
N 490 -400 490 -320 {lab=inn}
N 490 -320 490 -240 {lab=inn}
N 490 -240 490 -160 {lab=inn}
N 680 -440 680 -430 {lab=outn}
N 680 -370 680 -360 {lab=m3b}
N 720 -400 740 -400 {lab=vc}
N 590 -400 680 -400 {lab=vss}
N 680 -360 680 -350 {lab=m3b}
N 680 -290 680 -280 {lab=xb}
N 720 -320 740 -320 {lab=vc}
N 590 -320 680 -320 {lab=vss}
N 740 -400 740 -320 {lab=vc}
N 680 -280 680 -270 {lab=xb}
N 680 -210 680 -200 {lab=vss}
N 720 -240 740 -240 {lab=nref}
N 590 -240 680 -240 {lab=vss}
N 930 -360 930 -350 {lab=vdd}
N 930 -290 930 -280 {lab=xb}
N 970 -320 990 -320 {lab=yb}
N 840 -320 930 -320 {lab=vss}
N 1180 -440 1180 -430 {lab=vdd}
N 1180 -370 1180 -360 {lab=yb}
N 1220 -400 1240 -400 {lab=pb}
N 1090 -400 1180 -400 {lab=vdd}
N 1180 -360 1180 -350 {lab=yb}
N 1180 -290 1180 -280 {lab=vss}
N 1220 -320 1240 -320 {lab=b}
N 1090 -320 1180 -320 {lab=yb}
N -100 -560 -100 -550 {lab=outp}
N -100 -490 -100 -480 {lab=vss}
N 150 -560 150 -550 {lab=outn}
N 150 -490 150 -480 {lab=vss}
N -320 -560 -320 -550 {lab=outp}
N -320 -490 -320 -480 {lab=vss}
N 370 -560 370 -550 {lab=outn}
N 370 -490 370 -480 {lab=vss}
N -540 -560 -540 -550 {lab=outp}
N -540 -490 -540 -480 {lab=vss}
N 590 -560 590 -550 {lab=outn}
N 590 -490 590 -480 {lab=vss}
N -760 -560 -760 -550 {lab=outp}
N -760 -490 -760 -480 {lab=vss}
N 810 -560 810 -550 {lab=outn}
N 810 -490 810 -480 {lab=vss}
N 530 40 575 40 {lab=vdd}
N 425 40 470 40 {lab=r1}
N 380 40 425 40 {lab=r1}
N 275 40 320 40 {lab=r2}
N 230 40 275 40 {lab=r2}
N 125 40 170 40 {lab=r3}
N 80 40 125 40 {lab=r3}
N -25 40 20 40 {lab=r4}
N -70 40 -25 40 {lab=r4}
N -175 40 -130 40 {lab=r5}
N -220 40 -175 40 {lab=r5}
N -325 40 -280 40 {lab=r6}
N -370 40 -325 40 {lab=r6}
N -475 40 -430 40 {lab=r7}
N -520 40 -475 40 {lab=r7}
N -625 40 -580 40 {lab=r8}
N -670 40 -625 40 {lab=r8}
N -775 40 -730 40 {lab=r9}
N -820 40 -775 40 {lab=r9}
N -925 40 -880 40 {lab=r10}
N -970 40 -925 40 {lab=r10}
N -1075 40 -1030 40 {lab=r11}
N -1120 40 -1075 40 {lab=r11}
N -1225 40 -1180 40 {lab=r12}
N -1270 40 -1225 40 {lab=r12}
N -1375 40 -1330 40 {lab=r13}
N -1420 40 -1375 40 {lab=r13}
N -1525 40 -1480 40 {lab=r14}
N -1570 40 -1525 40 {lab=r14}
N -1675 40 -1630 40 {lab=r15}
N -1720 40 -1675 40 {lab=r15}
N -1825 40 -1780 40 {lab=nref}
N -1480 -480 -1480 -470 {lab=vdd}
N -1480 -410 -1480 -400 {lab=pb}
N -1540 -440 -1520 -440 {lab=pb}
N -1480 -440 -1390 -440 {lab=vdd}
N -1480 -400 -1480 -390 {lab=pb}
N -1480 -330 -1480 -320 {lab=vss}
N -1540 -360 -1520 -360 {lab=nref}
N -1480 -360 -1390 -360 {lab=vss}
N -1480 -240 -1480 -230 {lab=nref}
N -1480 -170 -1480 -160 {lab=vss}
N -1540 -200 -1520 -200 {lab=nref}
N -1480 -200 -1390 -200 {lab=vss}
C {ipin.sym} -1900 -900 0 0 {name=p1 lab=inp}
C {ipin.sym} -1900 -870 0 0 {name=p2 lab=inn}
C {ipin.sym} -1900 -840 0 0 {name=p3 lab=vc}
C {opin.sym} -1900 -810 0 0 {name=p4 lab=outp}
C {opin.sym} -1900 -780 0 0 {name=p5 lab=outn}
C {iopin.sym} -1900 -750 0 0 {name=p6 lab=vdd}
C {iopin.sym} -1900 -720 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -175 -800 0 0 {name=MC1A
l=4.00u
w=6.000u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -155 -840 0 1 {name=p8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -155 -760 0 1 {name=p9 sig_type=std_logic lab=s}
C {lab_pin.sym} -215 -800 0 0 {name=p10 sig_type=std_logic lab=outp}
C {lab_pin.sym} -65 -800 0 1 {name=p11 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 175 -800 0 1 {name=MC1B
l=4.00u
w=6.000u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 155 -840 0 0 {name=p12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 155 -760 0 0 {name=p13 sig_type=std_logic lab=s}
C {lab_pin.sym} 215 -800 0 1 {name=p14 sig_type=std_logic lab=outn}
C {lab_pin.sym} 65 -800 0 0 {name=p15 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -525 -640 0 0 {name=MP1A
l=10.00u
w=4.100u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -505 -680 0 1 {name=p16 sig_type=std_logic lab=s}
C {lab_pin.sym} -505 -600 0 1 {name=p17 sig_type=std_logic lab=outp}
C {lab_pin.sym} -565 -640 0 0 {name=p18 sig_type=std_logic lab=outp}
C {lab_pin.sym} -415 -640 0 1 {name=p19 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -175 -640 0 0 {name=MP2A
l=10.00u
w=4.080u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -155 -680 0 1 {name=p20 sig_type=std_logic lab=s}
C {lab_pin.sym} -155 -600 0 1 {name=p21 sig_type=std_logic lab=outp}
C {lab_pin.sym} -215 -640 0 0 {name=p22 sig_type=std_logic lab=outn}
C {lab_pin.sym} -65 -640 0 1 {name=p23 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 175 -640 0 1 {name=MP2B
l=10.00u
w=4.080u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 155 -680 0 0 {name=p24 sig_type=std_logic lab=s}
C {lab_pin.sym} 155 -600 0 0 {name=p25 sig_type=std_logic lab=outn}
C {lab_pin.sym} 215 -640 0 1 {name=p26 sig_type=std_logic lab=outp}
C {lab_pin.sym} 65 -640 0 0 {name=p27 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 525 -640 0 1 {name=MP1B
l=10.00u
w=4.100u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 505 -680 0 0 {name=p28 sig_type=std_logic lab=s}
C {lab_pin.sym} 505 -600 0 0 {name=p29 sig_type=std_logic lab=outn}
C {lab_pin.sym} 565 -640 0 1 {name=p30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 415 -640 0 0 {name=p31 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 -800 0 0 {name=MIA
l=10.00u
w=14.060u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -780 -840 0 1 {name=p32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -780 -760 0 1 {name=p33 sig_type=std_logic lab=outp}
C {lab_pin.sym} -840 -800 0 0 {name=p34 sig_type=std_logic lab=nr}
C {lab_pin.sym} -690 -800 0 1 {name=p35 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -800 0 1 {name=MIB
l=10.00u
w=14.060u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -840 0 0 {name=p36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -760 0 0 {name=p37 sig_type=std_logic lab=outn}
C {lab_pin.sym} 840 -800 0 1 {name=p38 sig_type=std_logic lab=nr}
C {lab_pin.sym} 690 -800 0 0 {name=p39 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -800 0 0 {name=MD
l=10.00u
w=3.515u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -840 0 1 {name=p40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -760 0 1 {name=p41 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1060 -800 0 0 {name=p42 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1210 -800 0 1 {name=p43 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -720 0 0 {name=M3R1
l=10.00u
w=2.970u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -680 0 1 {name=p44 sig_type=std_logic lab=m3r}
C {lab_pin.sym} 1060 -720 0 0 {name=p45 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1210 -720 0 1 {name=p46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -640 0 0 {name=M3R2
l=10.00u
w=2.970u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -600 0 1 {name=p47 sig_type=std_logic lab=xr}
C {lab_pin.sym} 1210 -640 0 1 {name=p48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -560 0 0 {name=MSR
l=10.00u
w=18.970u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -520 0 1 {name=p49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -560 0 0 {name=p50 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1210 -560 0 1 {name=p51 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 -640 0 0 {name=M4RA
l=4.00u
w=8.505u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1370 -680 0 1 {name=p52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1370 -600 0 1 {name=p53 sig_type=std_logic lab=xr}
C {lab_pin.sym} 1310 -640 0 0 {name=p54 sig_type=std_logic lab=ya}
C {lab_pin.sym} 1460 -640 0 1 {name=p55 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -640 0 0 {name=M4RB
l=4.00u
w=8.505u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -680 0 1 {name=p56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -600 0 1 {name=p57 sig_type=std_logic lab=xr}
C {lab_pin.sym} 1560 -640 0 0 {name=p58 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1710 -640 0 1 {name=p59 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -450 -400 0 0 {name=M1A1
l=10.00u
w=11.880u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -430 -440 0 1 {name=p60 sig_type=std_logic lab=outn}
C {lab_pin.sym} -430 -360 0 1 {name=p61 sig_type=std_logic lab=m1a}
C {lab_pin.sym} -490 -400 0 0 {name=p62 sig_type=std_logic lab=inp}
C {lab_pin.sym} -340 -400 0 1 {name=p63 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -450 -320 0 0 {name=M1A2
l=10.00u
w=11.880u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -430 -280 0 1 {name=p64 sig_type=std_logic lab=a}
C {lab_pin.sym} -340 -320 0 1 {name=p65 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -450 -240 0 0 {name=M2A1
l=10.00u
w=1.940u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -430 -200 0 1 {name=p66 sig_type=std_logic lab=m2a}
C {lab_pin.sym} -340 -240 0 1 {name=p67 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -450 -160 0 0 {name=M2A2
l=10.00u
w=1.940u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -430 -120 0 1 {name=p68 sig_type=std_logic lab=vss}
C {lab_pin.sym} -340 -160 0 1 {name=p69 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 -400 0 0 {name=M3A1
l=10.00u
w=11.880u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -680 -440 0 1 {name=p70 sig_type=std_logic lab=outp}
C {lab_pin.sym} -680 -360 0 1 {name=p71 sig_type=std_logic lab=m3a}
C {lab_pin.sym} -740 -400 0 0 {name=p72 sig_type=std_logic lab=vc}
C {lab_pin.sym} -590 -400 0 1 {name=p73 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 -320 0 0 {name=M3A2
l=10.00u
w=11.880u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -680 -280 0 1 {name=p74 sig_type=std_logic lab=xa}
C {lab_pin.sym} -590 -320 0 1 {name=p75 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 -240 0 0 {name=MSA
l=10.00u
w=75.880u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -680 -200 0 1 {name=p76 sig_type=std_logic lab=vss}
C {lab_pin.sym} -740 -240 0 0 {name=p77 sig_type=std_logic lab=nref}
C {lab_pin.sym} -590 -240 0 1 {name=p78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -950 -320 0 0 {name=M4A
l=4.00u
w=68.040u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -930 -360 0 1 {name=p79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -930 -280 0 1 {name=p80 sig_type=std_logic lab=xa}
C {lab_pin.sym} -990 -320 0 0 {name=p81 sig_type=std_logic lab=ya}
C {lab_pin.sym} -840 -320 0 1 {name=p82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -1200 -400 0 0 {name=MP5A
l=10.00u
w=12.000u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -1180 -440 0 1 {name=p83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1180 -360 0 1 {name=p84 sig_type=std_logic lab=ya}
C {lab_pin.sym} -1240 -400 0 0 {name=p85 sig_type=std_logic lab=pb}
C {lab_pin.sym} -1090 -400 0 1 {name=p86 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -1200 -320 0 0 {name=M5A
l=4.00u
w=63.160u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -1180 -280 0 1 {name=p87 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1240 -320 0 0 {name=p88 sig_type=std_logic lab=a}
C {lab_pin.sym} -1090 -320 0 1 {name=p89 sig_type=std_logic lab=ya}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 -400 0 1 {name=M1B1
l=10.00u
w=11.880u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 430 -440 0 0 {name=p90 sig_type=std_logic lab=outp}
C {lab_pin.sym} 430 -360 0 0 {name=p91 sig_type=std_logic lab=m1b}
C {lab_pin.sym} 490 -400 0 1 {name=p92 sig_type=std_logic lab=inn}
C {lab_pin.sym} 340 -400 0 0 {name=p93 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 -320 0 1 {name=M1B2
l=10.00u
w=11.880u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 430 -280 0 0 {name=p94 sig_type=std_logic lab=b}
C {lab_pin.sym} 340 -320 0 0 {name=p95 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 -240 0 1 {name=M2B1
l=10.00u
w=1.940u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 430 -200 0 0 {name=p96 sig_type=std_logic lab=m2b}
C {lab_pin.sym} 340 -240 0 0 {name=p97 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 -160 0 1 {name=M2B2
l=10.00u
w=1.940u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 430 -120 0 0 {name=p98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -160 0 0 {name=p99 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -400 0 1 {name=M3B1
l=10.00u
w=11.880u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 -440 0 0 {name=p100 sig_type=std_logic lab=outn}
C {lab_pin.sym} 680 -360 0 0 {name=p101 sig_type=std_logic lab=m3b}
C {lab_pin.sym} 740 -400 0 1 {name=p102 sig_type=std_logic lab=vc}
C {lab_pin.sym} 590 -400 0 0 {name=p103 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -320 0 1 {name=M3B2
l=10.00u
w=11.880u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 -280 0 0 {name=p104 sig_type=std_logic lab=xb}
C {lab_pin.sym} 590 -320 0 0 {name=p105 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -240 0 1 {name=MSB
l=10.00u
w=75.880u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 -200 0 0 {name=p106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -240 0 1 {name=p107 sig_type=std_logic lab=nref}
C {lab_pin.sym} 590 -240 0 0 {name=p108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 -320 0 1 {name=M4B
l=4.00u
w=68.040u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 930 -360 0 0 {name=p109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 930 -280 0 0 {name=p110 sig_type=std_logic lab=xb}
C {lab_pin.sym} 990 -320 0 1 {name=p111 sig_type=std_logic lab=yb}
C {lab_pin.sym} 840 -320 0 0 {name=p112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 1 {name=MP5B
l=10.00u
w=12.000u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -440 0 0 {name=p113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -360 0 0 {name=p114 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1240 -400 0 1 {name=p115 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1090 -400 0 0 {name=p116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -320 0 1 {name=M5B
l=4.00u
w=63.160u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -280 0 0 {name=p117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 -320 0 1 {name=p118 sig_type=std_logic lab=b}
C {lab_pin.sym} 1090 -320 0 0 {name=p119 sig_type=std_logic lab=yb}
C {sg13g2_pr/cap_cmim.sym} -100 -520 0 0 {name=CA1
model=cap_cmim
w=9.08e-06
l=9.08e-06
m=1
spiceprefix=X
}
C {lab_pin.sym} -100 -560 0 0 {name=p120 sig_type=std_logic lab=outp}
C {lab_pin.sym} -100 -480 0 0 {name=p121 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 150 -520 0 0 {name=CB1
model=cap_cmim
w=9.08e-06
l=9.08e-06
m=1
spiceprefix=X
}
C {lab_pin.sym} 150 -560 0 0 {name=p122 sig_type=std_logic lab=outn}
C {lab_pin.sym} 150 -480 0 0 {name=p123 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -320 -520 0 0 {name=CA2
model=cap_cmim
w=9.08e-06
l=9.08e-06
m=1
spiceprefix=X
}
C {lab_pin.sym} -320 -560 0 0 {name=p124 sig_type=std_logic lab=outp}
C {lab_pin.sym} -320 -480 0 0 {name=p125 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 370 -520 0 0 {name=CB2
model=cap_cmim
w=9.08e-06
l=9.08e-06
m=1
spiceprefix=X
}
C {lab_pin.sym} 370 -560 0 0 {name=p126 sig_type=std_logic lab=outn}
C {lab_pin.sym} 370 -480 0 0 {name=p127 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -540 -520 0 0 {name=CA3
model=cap_cmim
w=9.08e-06
l=9.08e-06
m=1
spiceprefix=X
}
C {lab_pin.sym} -540 -560 0 0 {name=p128 sig_type=std_logic lab=outp}
C {lab_pin.sym} -540 -480 0 0 {name=p129 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 590 -520 0 0 {name=CB3
model=cap_cmim
w=9.08e-06
l=9.08e-06
m=1
spiceprefix=X
}
C {lab_pin.sym} 590 -560 0 0 {name=p130 sig_type=std_logic lab=outn}
C {lab_pin.sym} 590 -480 0 0 {name=p131 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -760 -520 0 0 {name=CA4
model=cap_cmim
w=9.08e-06
l=9.08e-06
m=1
spiceprefix=X
}
C {lab_pin.sym} -760 -560 0 0 {name=p132 sig_type=std_logic lab=outp}
C {lab_pin.sym} -760 -480 0 0 {name=p133 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 810 -520 0 0 {name=CB4
model=cap_cmim
w=9.08e-06
l=9.08e-06
m=1
spiceprefix=X
}
C {lab_pin.sym} 810 -560 0 0 {name=p134 sig_type=std_logic lab=outn}
C {lab_pin.sym} 810 -480 0 0 {name=p135 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 500 40 1 0 {name=R1
w=0.50u
l=27.57u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 575 40 0 1 {name=p136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 425 40 0 1 {name=p137 sig_type=std_logic lab=r1}
C {sg13g2_pr/rppd.sym} 350 40 1 0 {name=R2
w=0.50u
l=27.57u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 275 40 0 1 {name=p138 sig_type=std_logic lab=r2}
C {sg13g2_pr/rppd.sym} 200 40 1 0 {name=R3
w=0.50u
l=27.57u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 125 40 0 1 {name=p139 sig_type=std_logic lab=r3}
C {sg13g2_pr/rppd.sym} 50 40 1 0 {name=R4
w=0.50u
l=27.57u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -25 40 0 1 {name=p140 sig_type=std_logic lab=r4}
C {sg13g2_pr/rppd.sym} -100 40 1 0 {name=R5
w=0.50u
l=27.57u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -175 40 0 1 {name=p141 sig_type=std_logic lab=r5}
C {sg13g2_pr/rppd.sym} -250 40 1 0 {name=R6
w=0.50u
l=27.57u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -325 40 0 1 {name=p142 sig_type=std_logic lab=r6}
C {sg13g2_pr/rppd.sym} -400 40 1 0 {name=R7
w=0.50u
l=27.57u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -475 40 0 1 {name=p143 sig_type=std_logic lab=r7}
C {sg13g2_pr/rppd.sym} -550 40 1 0 {name=R8
w=0.50u
l=27.57u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -625 40 0 1 {name=p144 sig_type=std_logic lab=r8}
C {sg13g2_pr/rppd.sym} -700 40 1 0 {name=R9
w=0.50u
l=27.57u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -775 40 0 1 {name=p145 sig_type=std_logic lab=r9}
C {sg13g2_pr/rppd.sym} -850 40 1 0 {name=R10
w=0.50u
l=27.57u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -925 40 0 1 {name=p146 sig_type=std_logic lab=r10}
C {sg13g2_pr/rppd.sym} -1000 40 1 0 {name=R11
w=0.50u
l=27.57u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -1075 40 0 1 {name=p147 sig_type=std_logic lab=r11}
C {sg13g2_pr/rppd.sym} -1150 40 1 0 {name=R12
w=0.50u
l=27.57u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -1225 40 0 1 {name=p148 sig_type=std_logic lab=r12}
C {sg13g2_pr/rppd.sym} -1300 40 1 0 {name=R13
w=0.50u
l=27.57u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -1375 40 0 1 {name=p149 sig_type=std_logic lab=r13}
C {sg13g2_pr/rppd.sym} -1450 40 1 0 {name=R14
w=0.50u
l=27.57u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -1525 40 0 1 {name=p150 sig_type=std_logic lab=r14}
C {sg13g2_pr/rppd.sym} -1600 40 1 0 {name=R15
w=0.50u
l=27.57u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -1675 40 0 1 {name=p151 sig_type=std_logic lab=r15}
C {sg13g2_pr/rppd.sym} -1750 40 1 0 {name=R16
w=0.50u
l=27.57u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -1825 40 0 1 {name=p152 sig_type=std_logic lab=nref}
C {sg13g2_pr/sg13_hv_pmos.sym} -1500 -440 0 0 {name=MPD
l=10.00u
w=4.000u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -1480 -480 0 1 {name=p153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1480 -400 0 1 {name=p154 sig_type=std_logic lab=pb}
C {lab_pin.sym} -1540 -440 0 0 {name=p155 sig_type=std_logic lab=pb}
C {lab_pin.sym} -1390 -440 0 1 {name=p156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -1500 -360 0 0 {name=MSP
l=10.00u
w=18.970u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -1480 -320 0 1 {name=p157 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1540 -360 0 0 {name=p158 sig_type=std_logic lab=nref}
C {lab_pin.sym} -1390 -360 0 1 {name=p159 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -1500 -200 0 0 {name=MB0
l=10.00u
w=18.970u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -1480 -240 0 1 {name=p160 sig_type=std_logic lab=nref}
C {lab_pin.sym} -1480 -160 0 1 {name=p161 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1540 -200 0 0 {name=p162 sig_type=std_logic lab=nref}
C {lab_pin.sym} -1390 -200 0 1 {name=p163 sig_type=std_logic lab=vss}
