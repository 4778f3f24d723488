v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -440 200 0 1 {name=p0 lab=inp}
C {devices/iopin.sym} 440 200 0 0 {name=p1 lab=inn}
C {devices/iopin.sym} -440 -60 0 1 {name=p2 lab=lop}
C {devices/iopin.sym} -440 140 0 1 {name=p3 lab=lon}
C {devices/iopin.sym} 480 -30 0 0 {name=p4 lab=outp}
C {devices/iopin.sym} 480 0 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} -440 460 0 1 {name=p6 lab=ibias}
C {devices/iopin.sym} -440 -400 0 1 {name=p7 lab=vcc}
C {devices/iopin.sym} -440 520 0 1 {name=p8 lab=vee}
N -440 -400 1600 -400 {}
N -440 520 1600 520 {}
C {sg13g2_pr/npn13G2.sym} 60 60 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 180 60 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 220 60 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 340 60 0 1 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 80 60 0 1 {name=l9 lab=vee}
C {devices/lab_pin.sym} 160 60 0 0 {name=l10 lab=vee}
C {devices/lab_pin.sym} 240 60 0 1 {name=l11 lab=vee}
C {devices/lab_pin.sym} 320 60 0 0 {name=l12 lab=vee}
N 80 90 80 120 {}
N 160 90 160 120 {}
N 80 120 160 120 {}
N 120 120 120 170 {}
N 240 90 240 120 {}
N 320 90 320 120 {}
N 240 120 320 120 {}
N 280 120 280 170 {}
N 80 30 80 -30 {}
N 240 30 240 -30 {}
N 80 -30 480 -30 {}
N 160 30 160 0 {}
N 320 30 320 0 {}
N 160 0 480 0 {}
T {one emitter each, fast switching} 40 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 300 200 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 200 0 1 {name=l13 lab=vee}
C {devices/lab_pin.sym} 280 200 0 0 {name=l14 lab=vee}
N -440 200 80 200 {}
N 320 200 440 200 {}
C {sg13g2_pr/rppd.sym} 120 290 0 0 {name=R9 w=6.9e-6 l=0.5e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 280 290 0 0 {name=R10 w=6.9e-6 l=0.5e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N 120 230 120 260 {}
N 280 230 280 260 {}
N 120 320 120 340 {}
N 280 320 280 340 {}
N 120 340 280 340 {}
N 200 340 200 370 {}
T {one emitter each, light filter load} 330 240 0 0 0.2 0.2 {}
T {29 ohm, 1.6/gm, halves the filter load spread} 300 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=R1 w=0.5e-6 l=5.77e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N 0 200 0 220 {}
C {devices/lab_pin.sym} 0 280 0 1 {name=l15 lab=bias_gm}
C {sg13g2_pr/rppd.sym} 400 250 0 0 {name=R2 w=0.5e-6 l=5.77e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N 400 200 400 220 {}
C {devices/lab_pin.sym} 400 280 0 0 {name=l16 lab=bias_gm}
T {3 kohm base feeds} -140 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 400 0 0 {name=M2 w=290u l=0.45u ng=10 m=1 as=139.2p ad=139.2p ps=580.96u pd=580.96u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 200 430 200 520 {}
N 200 400 230 400 {}
N 230 400 230 520 {}
N 160 400 140 400 {}
N 140 400 140 460 {}
T {tail 2.9 ma, 29 times the diode, in 10 long fingers} 240 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -340 -60 3 0 {name=C1 w=14e-6 l=14e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/rppd.sym} -240 -60 3 0 {name=R7 w=4e-6 l=0.5e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N -440 -60 -370 -60 {}
N -310 -60 -270 -60 {}
N -210 -60 380 -60 {}
N 20 -60 20 60 {}
N 20 60 40 60 {}
N 380 -60 380 60 {}
N 380 60 360 60 {}
C {sg13g2_pr/cap_cmim.sym} -340 140 3 0 {name=C2 w=14e-6 l=14e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/rppd.sym} -240 140 3 0 {name=R8 w=4e-6 l=0.5e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N -440 140 -370 140 {}
N -310 140 -270 140 {}
N -210 140 200 140 {}
N 200 140 200 60 {}
T {lo coupling, 0.3 pf} -400 -120 0 0 0.2 0.2 {}
T {50 ohm base stops, damp the lo port near 220 ghz} -300 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -120 0 0 {name=R4 w=0.7e-6 l=0.5e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N -100 -90 -100 -60 {}
C {devices/lab_pin.sym} -100 -150 0 1 {name=l17 lab=bias_quad}
C {sg13g2_pr/rppd.sym} -140 80 0 0 {name=R5 w=0.7e-6 l=0.5e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N -140 110 -140 140 {}
C {devices/lab_pin.sym} -140 50 0 1 {name=l18 lab=bias_quad}
T {280 ohm lo bias feeds, they damp the quad bases from 160 to 270 ghz} -90 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 400 0 0 {name=M1 w=10u l=0.45u ng=1 m=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 640 370 640 340 {}
N 640 340 600 340 {}
N 600 340 600 400 {}
N 600 400 600 460 {}
N 640 430 640 520 {}
N 640 400 670 400 {}
N 670 400 670 520 {}
N -440 460 1360 460 {}
T {bias diode, 0.1 ma per mixer} 520 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -300 0 0 {name=M6 w=4u l=0.45u ng=1 m=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 740 -330 740 -400 {}
N 740 -300 770 -300 {}
N 770 -300 770 -400 {}
N 700 -300 700 -240 {}
N 700 -240 740 -240 {}
N 740 -270 740 -240 {}
N 740 -240 740 370 {}
C {devices/lab_pin.sym} 700 -240 0 1 {name=l19 lab=gate_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 400 0 0 {name=M4 w=4.4u l=0.45u ng=1 m=1 as=2.112p ad=2.112p ps=9.76u pd=9.76u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 740 430 740 520 {}
N 740 400 770 400 {}
N 770 400 770 520 {}
N 700 400 700 460 {}
T {pmos mirror diode} 640 -350 0 0 0.2 0.2 {}
T {pmos mirror feed} 780 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -300 0 0 {name=M7 w=16u l=0.45u ng=2 m=1 as=7.68p ad=7.68p ps=32.96u pd=32.96u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 900 -330 900 -400 {}
N 900 -300 930 -300 {}
N 930 -300 930 -400 {}
N 740 -240 860 -240 {}
N 860 -240 860 -300 {}
N 900 -270 900 -100 {}
N 900 -100 900 -30 {}
C {sg13g2_pr/npn13G2.sym} 880 0 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 900 0 0 1 {name=l20 lab=vee}
N 860 0 860 -60 {}
N 860 -60 900 -60 {}
C {sg13g2_pr/rppd.sym} 900 90 0 0 {name=R6 w=0.5e-6 l=4.63e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N 900 30 900 60 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 200 0 0 {name=M5 w=20u l=0.45u ng=2 m=1 as=9.6p ad=9.6p ps=40.96u pd=40.96u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 900 120 900 170 {}
N 900 230 900 520 {}
N 900 200 930 200 {}
N 930 200 930 520 {}
C {devices/lab_pin.sym} 860 200 0 0 {name=l21 lab=enable}
C {sg13g2_pr/cap_cmim.sym} 1000 -40 0 0 {name=C4 w=12e-6 l=12e-6 model=cap_cmim spiceprefix=X m=1}
N 1000 -70 1000 -100 {}
N 900 -100 1000 -100 {}
N 1000 -10 1000 520 {}
C {devices/lab_pin.sym} 1000 -100 0 1 {name=l22 lab=bias_gm}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -300 0 0 {name=M10 w=2u l=0.45u ng=1 m=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1100 -330 1100 -400 {}
N 1100 -300 1130 -300 {}
N 1130 -300 1130 -400 {}
N 1100 -270 1100 -100 {}
N 1000 -100 1100 -100 {}
C {devices/lab_pin.sym} 1060 -300 0 0 {name=l23 lab=enable}
T {replica source 0.2 ma} 780 -180 0 0 0.2 0.2 {}
T {gm replica at 0.2 ma} 940 10 0 0 0.2 0.2 {}
T {sets the 0.4 v tail, with the degeneration drop scaled to 0.2 ma} 940 80 0 0 0.2 0.2 {}
T {replica foot switch} 940 180 0 0 0.2 0.2 {}
T {gm line bypass} 1020 -30 0 0 0.2 0.2 {}
T {gm line pull-up when off} 1120 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -340 0 0 {name=R3 w=0.5e-6 l=7e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N 1300 -400 1300 -370 {}
N 1300 -310 1300 -250 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -340 2 0 {name=C3 w=14e-6 l=14e-6 model=cap_cmim spiceprefix=X m=1}
N 1400 -400 1400 -370 {}
N 1400 -310 1400 -250 {}
N 1300 -250 1400 -250 {}
C {devices/lab_pin.sym} 1300 -250 0 1 {name=l24 lab=bias_quad}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -160 0 0 {name=M11 w=20u l=0.45u ng=2 m=1 as=9.6p ad=9.6p ps=40.96u pd=40.96u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1300 -250 1300 -190 {}
N 1300 -160 1330 -160 {}
N 1330 -160 1330 -250 {}
N 1260 -160 1260 -100 {}
N 1300 -130 1300 -100 {}
N 1100 -100 1300 -100 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 400 0 0 {name=M3 w=3.7u l=0.45u ng=1 m=1 as=1.776p ad=1.776p ps=8.36u pd=8.36u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1400 -250 1400 370 {}
N 1400 430 1400 520 {}
N 1400 400 1430 400 {}
N 1430 400 1430 520 {}
N 1360 400 1360 460 {}
T {quad line feed, m11 clamp sets the level} 1320 -380 0 0 0.2 0.2 {}
T {quad line bypass} 1420 -330 0 0 0.2 0.2 {}
T {gm line clamp to quad line} 1150 -200 0 0 0.2 0.2 {}
T {quad line sink} 1420 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 -300 0 0 {name=M8 w=6u l=0.45u ng=1 m=1 as=2.88p ad=2.88p ps=12.96u pd=12.96u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1540 -330 1540 -400 {}
N 1540 -300 1570 -300 {}
N 1570 -300 1570 -400 {}
C {devices/lab_pin.sym} 1500 -300 0 0 {name=l25 lab=gate_p}
N 1540 -270 1540 100 {}
N 1540 100 1540 370 {}
C {devices/lab_pin.sym} 1540 100 0 1 {name=l26 lab=enable}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 400 0 0 {name=M9 w=0.3u l=3u ng=1 m=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1540 430 1540 520 {}
N 1540 400 1570 400 {}
N 1570 400 1570 520 {}
C {devices/lab_pin.sym} 1500 400 0 0 {name=l27 lab=vcc}
T {bias present detector} 1560 -260 0 0 0.2 0.2 {}
T {detector pull-down} 1560 440 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 120 150 0 0 {name=l28 lab=quad_p}
C {devices/lab_wire.sym} 280 150 0 0 {name=l29 lab=quad_n}
C {devices/lab_wire.sym} 120 245 0 0 {name=l30 lab=emit_p}
C {devices/lab_wire.sym} 280 245 0 0 {name=l31 lab=emit_n}
C {devices/lab_wire.sym} 160 340 0 0 {name=l32 lab=tail}
C {devices/lab_wire.sym} -180 -60 0 0 {name=l33 lab=lo_p}
C {devices/lab_wire.sym} -180 140 0 0 {name=l34 lab=lo_n}
C {devices/lab_wire.sym} -290 -60 0 0 {name=l35 lab=lo_couple_p}
C {devices/lab_wire.sym} -290 140 0 0 {name=l36 lab=lo_couple_n}
C {devices/lab_wire.sym} 900 45 0 0 {name=l37 lab=replica_e}
C {devices/lab_wire.sym} 900 145 0 0 {name=l38 lab=replica_foot}
