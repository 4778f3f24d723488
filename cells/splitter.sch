v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 0 0 1 {name=p0 lab=in}
C {devices/iopin.sym} 640 -200 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} 640 -80 0 0 {name=p2 lab=outn}
C {devices/iopin.sym} -900 380 0 1 {name=p3 lab=ibias}
C {devices/iopin.sym} -900 -400 0 1 {name=p4 lab=vcc}
C {devices/iopin.sym} -900 450 0 1 {name=p5 lab=vee}
C {sg13g2_pr/npn13G2.sym} -120 0 0 0 {name=Q1 Nx=4 model=npn13G2 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 120 0 0 1 {name=Q2 Nx=4 model=npn13G2 spiceprefix=X}
C {ind_q12.sym} -100 -300 0 1 {name=L1 spiceprefix=X l=99p f0=60g}
C {ind_q12.sym} 100 -300 0 0 {name=L2 spiceprefix=X l=99p f0=60g}
N -100 -330 -100 -400 {}
N 100 -330 100 -400 {}
N -100 -270 -100 -250 {}
N -100 -250 -100 -220 {}
N -100 -220 -100 -80 {}
N -100 -80 -100 -30 {}
N 100 -270 100 -250 {}
N 100 -250 100 -220 {}
N 100 -220 100 -200 {}
N 100 -200 100 -30 {}
N -100 -250 -160 -250 {}
C {devices/parax_cap.sym} -160 -240 0 0 {name=C6 value=4f gnd=vee m=1}
N 100 -250 160 -250 {}
C {devices/parax_cap.sym} 160 -240 0 0 {name=C7 value=4f gnd=vee m=1}
N -100 0 -60 0 {}
C {devices/lab_pin.sym} -60 0 0 1 {name=p6 lab=vee}
N 100 0 60 0 {}
C {devices/lab_pin.sym} 60 0 0 0 {name=p7 lab=vee}
C {sg13g2_pr/cap_cmim.sym} 360 -200 3 0 {name=C3 w=18e-6 l=18e-6 model=cap_cmim spiceprefix=X m=1}
N 100 -200 330 -200 {}
N 390 -200 640 -200 {}
C {sg13g2_pr/cap_cmim.sym} 480 -80 3 0 {name=C4 w=18e-6 l=18e-6 model=cap_cmim spiceprefix=X m=1}
N -100 -80 450 -80 {}
N 510 -80 640 -80 {}
N -100 30 -100 60 {}
N -100 60 -50 60 {}
N -50 60 0 60 {}
N 100 30 100 60 {}
N 100 60 0 60 {}
C {devices/lab_wire.sym} -50 60 0 0 {name=p8 lab=tail}
N 0 60 0 120 {}
N 0 120 -60 120 {}
C {devices/parax_cap.sym} -60 130 0 0 {name=C10 value=3f gnd=vee m=1}
C {sg13g2_pr/rppd.sym} 0 265 0 1 {name=R1 w=4e-6 l=0.81e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N 0 120 0 235 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 380 0 0 {name=M1 w=3u l=0.5u ng=1 m=62 as=1.44p ad=1.44p ps=6.96u pd=6.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X}
N 0 295 0 350 {}
N 0 410 0 450 {}
N 0 380 30 380 {}
N 30 380 30 450 {}
C {sg13g2_pr/cap_cmim.sym} -720 0 3 0 {name=C1 w=18e-6 l=18e-6 model=cap_cmim spiceprefix=X m=1}
N -900 0 -750 0 {}
C {devices/parax_cap.sym} -560 10 0 0 {name=C8 value=2f gnd=vee m=1}
N -690 0 -560 0 {}
N -560 0 -240 0 {}
N -240 0 -140 0 {}
C {sg13g2_pr/rppd.sym} -240 160 2 0 {name=R3 w=1e-6 l=7.4e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N -240 130 -240 0 {}
N -240 190 -240 220 {}
C {sg13g2_pr/rppd.sym} 240 160 2 1 {name=R4 w=1e-6 l=7.4e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N 240 130 240 0 {}
N 240 190 240 220 {}
C {devices/parax_cap.sym} 320 10 0 0 {name=C9 value=2f gnd=vee m=1}
C {sg13g2_pr/cap_cmim.sym} 400 30 0 0 {name=C2 w=20e-6 l=20e-6 model=cap_cmim spiceprefix=X m=1}
N 140 0 240 0 {}
N 240 0 320 0 {}
N 320 0 400 0 {}
N 400 60 400 450 {}
C {sg13g2_pr/rppd.sym} -460 70 0 0 {name=R2 w=1e-6 l=4.4e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N -460 40 -460 -400 {}
N -460 100 -460 220 {}
C {sg13g2_pr/cap_cmim.sym} 150 280 0 0 {name=C5 w=20e-6 l=20e-6 model=cap_cmim spiceprefix=X m=1}
N 150 250 150 220 {}
N 150 310 150 450 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 380 0 0 {name=M3 w=3u l=0.5u ng=1 m=2 as=1.44p ad=1.44p ps=6.96u pd=6.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X}
N -580 350 -580 220 {}
N -580 220 -460 220 {}
N -460 220 -240 220 {}
N -240 220 150 220 {}
N 150 220 240 220 {}
N -580 410 -580 450 {}
N -580 380 -550 380 {}
N -550 380 -550 450 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -760 380 0 0 {name=M2 w=3u l=0.5u ng=1 m=1 as=1.44p ad=1.44p ps=6.96u pd=6.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X}
N -900 380 -820 380 {}
N -820 380 -780 380 {}
N -820 380 -820 330 {}
N -820 330 -740 330 {}
N -740 330 -740 350 {}
N -740 330 -660 330 {}
N -660 330 -660 380 {}
N -660 380 -620 380 {}
N -660 330 -60 330 {}
N -60 330 -60 380 {}
N -60 380 -40 380 {}
N -740 410 -740 450 {}
N -740 380 -710 380 {}
N -710 380 -710 450 {}
N -900 -400 -460 -400 {}
N -460 -400 -100 -400 {}
N -100 -400 100 -400 {}
N -900 450 -740 450 {}
N -740 450 -710 450 {}
N -710 450 -580 450 {}
N -580 450 -550 450 {}
N -550 450 0 450 {}
N 0 450 30 450 {}
N 30 450 150 450 {}
N 150 450 400 450 {}
T {0.5 pF input block} -860 40 0 0 0.2 0.2 {}
T {4 emitters at 4 mA} -250 -50 0 0 0.2 0.2 {}
T {4 emitters at 4 mA} 170 -50 0 0 0.2 0.2 {}
T {load at 60 GHz with the filter and the trap} -400 -370 0 0 0.2 0.2 {}
T {load at 60 GHz with the filter and the trap} 120 -370 0 0 0.2 0.2 {}
T {0.5 pF output block} 400 -250 0 0 0.2 0.2 {}
T {0.5 pF output block} 520 -130 0 0 0.2 0.2 {}
T {0.6 pF, q2 base to ac ground} 415 70 0 0 0.2 0.2 {}
T {70 ohm, hides the tail drain capacitance} -250 232 0 0 0.2 0.2 {}
T {8 mA tail at 27 C, ptat} 45 425 0 0 0.2 0.2 {}
T {ibias diode} -830 290 0 0 0.2 0.2 {}
T {270 uA for the base drop} -570 255 0 0 0.2 0.2 {}
T {1.2k, 0.32 V drop, vce under 1.5 V when hot} -560 60 0 0 0.2 0.2 {}
T {0.6 pF base line decoupling} 170 320 0 0 0.2 0.2 {}
T {2k, equal base feeds} -400 195 0 0 0.2 0.2 {}
T {2k, equal base feeds} 260 195 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -40 -190 0 0 {name=C11 w=3.2e-6 l=3.2e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 40 -190 0 1 {name=C12 w=3.2e-6 l=3.2e-6 model=cap_cmim spiceprefix=X m=1}
C {ind_q12.sym} 0 -130 0 0 {name=L3 spiceprefix=X l=234p f0=60g}
N -100 -220 -40 -220 {}
N 40 -220 100 -220 {}
N -40 -160 40 -160 {}
C {devices/lab_wire.sym} -20 -160 0 0 {name=p9 lab=trap}
C {devices/lab_pin.sym} 0 -100 0 0 {name=p10 lab=vee}
T {15 fF each} -35 -262 0 0 0.2 0.2 {}
T {234 pH, 60-GHz common-mode trap with C11 and C12} 120 -160 0 0 0.2 0.2 {}
