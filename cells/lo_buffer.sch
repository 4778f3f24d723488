v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1500 -160 0 1 {name=p0 lab=inp}
C {devices/iopin.sym} -1500 320 0 1 {name=p1 lab=inn}
C {devices/iopin.sym} 620 -210 0 0 {name=p2 lab=outp}
C {devices/iopin.sym} 620 -250 0 0 {name=p3 lab=outn}
C {devices/iopin.sym} -1500 410 0 1 {name=p4 lab=ibias}
C {devices/iopin.sym} -1500 -460 0 1 {name=p5 lab=vcc}
C {devices/iopin.sym} -1500 570 0 1 {name=p6 lab=vee}
C {sg13g2_pr/cap_cmim.sym} -1300 -130 0 0 {name=C1 w=14u l=14u model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} -1300 290 2 0 {name=C2 w=14u l=14u model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/rppd.sym} -700 -30 0 0 {name=R1 w=10u l=1.65u model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -700 170 2 1 {name=R2 w=10u l=1.65u model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1180 20 0 1 {name=R3 w=2u l=6.03u model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -1060 20 0 1 {name=C3 w=14u l=14u model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -920 100 0 0 {name=M3 w=2u l=0.45u m=3 as=0.96p ad=0.96p ps=4.96u pd=4.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/npn13G2.sym} 0 -60 0 0 {name=Q1 Nx=4 model=npn13G2 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 280 -60 0 1 {name=Q2 Nx=4 model=npn13G2 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1100 470 0 0 {name=M1 w=2u l=0.45u m=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 300 0 0 {name=M2 w=2u l=0.45u m=75 as=0.96p ad=0.96p ps=4.96u pd=4.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 470 0 0 {name=M4 w=2u l=0.45u m=4 as=0.96p ad=0.96p ps=4.96u pd=4.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 300 0 0 {name=M5 w=36u l=0.45u m=1 as=17.28p ad=17.28p ps=72.96u pd=72.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -640 300 0 0 {name=M6 w=36u l=0.45u m=1 as=17.28p ad=17.28p ps=72.96u pd=72.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -640 470 0 0 {name=M7 w=2u l=0.45u m=4 as=0.96p ad=0.96p ps=4.96u pd=4.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {ind_q12.sym} 260 -360 0 1 {name=L1 l=160p f0=30g }
C {ind_q12.sym} 20 -360 0 0 {name=L2 l=160p f0=30g }
C {sg13g2_pr/rppd.sym} 340 -360 0 0 {name=R4 w=10u l=2.2u model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -60 -360 0 1 {name=R5 w=10u l=2.2u model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/parax_cap.sym} 420 -200 0 0 {name=C4 value=3f gnd=vee m=1}
C {devices/parax_cap.sym} 80 -240 0 0 {name=C5 value=3f gnd=vee m=1}
C {devices/parax_cap.sym} 200 10 0 0 {name=C6 value=3f gnd=vee m=1}
C {devices/parax_cap.sym} -780 60 0 0 {name=C7 value=5f gnd=vee m=1}
C {devices/lab_pin.sym} 80 -60 0 1 {name=l1 lab=vee}
C {devices/lab_pin.sym} 200 -60 0 0 {name=l2 lab=vee}
C {devices/lab_wire.sym} 100 0 0 0 {name=l3 lab=tail}
C {devices/lab_wire.sym} -700 110 1 0 {name=l4 lab=line}
C {devices/lab_pin.sym} -1020 -30 0 1 {name=l5 lab=vcc}
C {devices/lab_pin.sym} -960 100 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} -900 160 3 0 {name=l7 lab=vee}
C {devices/lab_wire.sym} -400 380 0 0 {name=l8 lab=tailgate}
C {devices/lab_pin.sym} -600 250 0 1 {name=l9 lab=vcc}
N -60 -460 -60 -390 {}
N 20 -460 20 -390 {}
N 260 -460 260 -390 {}
N 340 -460 340 -390 {}
N -60 -330 -60 -290 {}
N -60 -290 20 -290 {}
N 20 -330 20 -290 {}
N 20 -290 20 -250 {}
N 20 -250 20 -90 {}
N 340 -330 340 -290 {}
N 340 -290 260 -290 {}
N 260 -330 260 -290 {}
N 260 -290 260 -210 {}
N 260 -210 260 -90 {}
N 20 -250 80 -250 {}
N 80 -250 620 -250 {}
N 260 -210 420 -210 {}
N 420 -210 620 -210 {}
N 20 -60 80 -60 {}
N 260 -60 200 -60 {}
N 20 -30 20 0 {}
N 20 0 100 0 {}
N 100 0 140 0 {}
N 140 0 200 0 {}
N 200 0 260 0 {}
N 260 0 260 -30 {}
N 140 0 140 270 {}
N 140 300 150 300 {}
N 150 300 150 360 {}
N 150 360 140 360 {}
N 140 330 140 360 {}
N 140 360 140 570 {}
N -1500 -160 -1300 -160 {}
N -1300 -100 -1300 -60 {}
N -1300 -60 -700 -60 {}
N -700 -60 -20 -60 {}
N -1500 320 -1300 320 {}
N -1300 260 -1300 200 {}
N -1300 200 -700 200 {}
N -700 200 340 200 {}
N 340 200 340 -60 {}
N 340 -60 300 -60 {}
N -700 0 -700 50 {}
N -700 50 -700 110 {}
N -700 110 -700 140 {}
N -700 50 -780 50 {}
N -780 50 -900 50 {}
N -900 50 -1060 50 {}
N -1060 50 -1180 50 {}
N -1180 -10 -1180 -30 {}
N -1180 -30 -1060 -30 {}
N -1060 -30 -1020 -30 {}
N -1060 -10 -1060 -30 {}
N -900 70 -900 50 {}
N -940 100 -960 100 {}
N -900 100 -890 100 {}
N -890 100 -890 150 {}
N -890 150 -900 150 {}
N -900 130 -900 150 {}
N -900 150 -900 160 {}
N -1500 410 -1140 410 {}
N -1140 410 -1080 410 {}
N -1080 410 -1080 440 {}
N -1140 410 -1140 470 {}
N -1140 470 -1120 470 {}
N -1080 410 -940 410 {}
N -940 410 -940 470 {}
N -940 470 -920 470 {}
N -880 440 -880 350 {}
N -880 350 -880 330 {}
N -920 300 -960 300 {}
N -960 300 -960 350 {}
N -960 350 -880 350 {}
N -880 350 -690 350 {}
N -690 350 -690 300 {}
N -690 300 -660 300 {}
N -620 330 -620 380 {}
N -620 380 -620 440 {}
N -660 470 -680 470 {}
N -680 470 -680 380 {}
N -680 380 -620 380 {}
N -620 380 -400 380 {}
N -400 380 80 380 {}
N 80 380 80 300 {}
N 80 300 100 300 {}
N -880 270 -880 260 {}
N -880 260 -880 250 {}
N -880 250 -620 250 {}
N -620 250 -600 250 {}
N -620 270 -620 260 {}
N -620 260 -620 250 {}
N -880 300 -870 300 {}
N -870 300 -870 260 {}
N -870 260 -880 260 {}
N -620 300 -610 300 {}
N -610 300 -610 260 {}
N -610 260 -620 260 {}
N -1080 470 -1070 470 {}
N -1070 470 -1070 530 {}
N -1070 530 -1080 530 {}
N -1080 500 -1080 530 {}
N -1080 530 -1080 570 {}
N -880 470 -870 470 {}
N -870 470 -870 530 {}
N -870 530 -880 530 {}
N -880 500 -880 530 {}
N -880 530 -880 570 {}
N -620 470 -610 470 {}
N -610 470 -610 530 {}
N -610 530 -620 530 {}
N -620 500 -620 530 {}
N -620 530 -620 570 {}
N -1500 -460 -60 -460 {}
N -60 -460 20 -460 {}
N 20 -460 260 -460 {}
N 260 -460 340 -460 {}
N -1500 570 -1080 570 {}
N -1080 570 -880 570 {}
N -880 570 -620 570 {}
N -620 570 140 570 {}
T {0.3 pf, small so the line moves fast} -1290 -215 0 0 0.2 0.2 {}
T {50 ohm termination} -590 -30 0 0 0.2 0.2 {}
T {0.27 v drop with base current, goes to vcc when off} -1290 75 0 0 0.2 0.2 {}
T {common-mode ground} -1040 -10 0 0 0.2 0.2 {}
T {300 ua line sink} -860 140 0 0 0.2 0.2 {}
T {4 emitters, 7.5 ma when switched} 40 -150 0 0 0.2 0.2 {}
T {mirror input} -1060 540 0 0 0.2 0.2 {}
T {7.5 ma tail} 160 345 0 0 0.2 0.2 {}
T {second stage, tail gate settles in 2 ns} -860 540 0 0 0.2 0.2 {}
T {160 ph, tunes the lo pins at 30 ghz} 40 -435 0 0 0.2 0.2 {}
T {64 ohm, sets 0.3 v peak} 460 -370 0 0 0.2 0.2 {}
T {collector to tank} 460 -200 0 0 0.2 0.2 {}
