v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=inp}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=inn}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=outp}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=outn}
C {devices/iopin.sym} -200 80 0 0 {name=p4 lab=ibias}
C {devices/iopin.sym} -200 100 0 0 {name=p5 lab=vcc}
C {devices/iopin.sym} -200 120 0 0 {name=p6 lab=vee}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 w=14u l=14u model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=p7 lab=inp}
C {devices/lab_pin.sym} 0 30 0 0 {name=p8 lab=basep}
T {0.3 pf, small so the line moves fast} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C2 w=14u l=14u model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=p9 lab=inn}
C {devices/lab_pin.sym} 300 30 0 0 {name=p10 lab=basen}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=10u l=1.65u model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=p11 lab=basep}
C {devices/lab_pin.sym} 600 30 0 0 {name=p12 lab=line}
T {50 ohm termination} 560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R2 w=10u l=1.65u model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=p13 lab=basen}
C {devices/lab_pin.sym} 900 30 0 0 {name=p14 lab=line}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R3 w=2u l=6.03u model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=p15 lab=vcc}
C {devices/lab_pin.sym} 1200 30 0 0 {name=p16 lab=line}
T {0.27 v drop with base current, goes to vcc when off} 1160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C3 w=14u l=14u model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=p17 lab=vcc}
C {devices/lab_pin.sym} 1500 30 0 0 {name=p18 lab=line}
T {common-mode ground} 1460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=M3 w=2u l=0.45u m=3 as=0.96p ad=0.96p ps=4.96u pd=4.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=p19 lab=line}
C {devices/lab_pin.sym} 1780 0 0 0 {name=p20 lab=ibias}
C {devices/lab_pin.sym} 1820 30 0 0 {name=p21 lab=vee}
C {devices/lab_pin.sym} 1820 0 0 0 {name=p22 lab=vee}
T {300 ua line sink} 1760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=Q1 Nx=4 model=npn13G2 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=p23 lab=outn}
C {devices/lab_pin.sym} 2080 0 0 0 {name=p24 lab=basep}
C {devices/lab_pin.sym} 2120 30 0 0 {name=p25 lab=tail}
C {devices/lab_pin.sym} 2120 0 0 0 {name=p26 lab=vee}
T {4 emitters, 7.5 ma when switched} 2060 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 250 0 0 {name=Q2 Nx=4 model=npn13G2 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=p27 lab=outp}
C {devices/lab_pin.sym} -20 250 0 0 {name=p28 lab=basen}
C {devices/lab_pin.sym} 20 280 0 0 {name=p29 lab=tail}
C {devices/lab_pin.sym} 20 250 0 0 {name=p30 lab=vee}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 250 0 0 {name=M1 w=2u l=0.45u m=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 320 220 0 0 {name=p31 lab=ibias}
C {devices/lab_pin.sym} 280 250 0 0 {name=p32 lab=ibias}
C {devices/lab_pin.sym} 320 280 0 0 {name=p33 lab=vee}
C {devices/lab_pin.sym} 320 250 0 0 {name=p34 lab=vee}
T {mirror input} 260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 250 0 0 {name=M2 w=2u l=0.45u m=75 as=0.96p ad=0.96p ps=4.96u pd=4.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 620 220 0 0 {name=p35 lab=tail}
C {devices/lab_pin.sym} 580 250 0 0 {name=p36 lab=tailgate}
C {devices/lab_pin.sym} 620 280 0 0 {name=p37 lab=vee}
C {devices/lab_pin.sym} 620 250 0 0 {name=p38 lab=vee}
T {7.5 ma tail} 560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 250 0 0 {name=M4 w=2u l=0.45u m=4 as=0.96p ad=0.96p ps=4.96u pd=4.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 920 220 0 0 {name=p39 lab=pgate}
C {devices/lab_pin.sym} 880 250 0 0 {name=p40 lab=ibias}
C {devices/lab_pin.sym} 920 280 0 0 {name=p41 lab=vee}
C {devices/lab_pin.sym} 920 250 0 0 {name=p42 lab=vee}
T {second stage, tail gate settles in 2 ns} 860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 250 0 0 {name=M5 w=36u l=0.45u m=1 as=17.28p ad=17.28p ps=72.96u pd=72.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 1220 220 0 0 {name=p43 lab=vcc}
C {devices/lab_pin.sym} 1180 250 0 0 {name=p44 lab=pgate}
C {devices/lab_pin.sym} 1220 280 0 0 {name=p45 lab=pgate}
C {devices/lab_pin.sym} 1220 250 0 0 {name=p46 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 250 0 0 {name=M6 w=36u l=0.45u m=1 as=17.28p ad=17.28p ps=72.96u pd=72.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 1520 220 0 0 {name=p47 lab=vcc}
C {devices/lab_pin.sym} 1480 250 0 0 {name=p48 lab=pgate}
C {devices/lab_pin.sym} 1520 280 0 0 {name=p49 lab=tailgate}
C {devices/lab_pin.sym} 1520 250 0 0 {name=p50 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 250 0 0 {name=M7 w=2u l=0.45u m=4 as=0.96p ad=0.96p ps=4.96u pd=4.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 1820 220 0 0 {name=p51 lab=tailgate}
C {devices/lab_pin.sym} 1780 250 0 0 {name=p52 lab=tailgate}
C {devices/lab_pin.sym} 1820 280 0 0 {name=p53 lab=vee}
C {devices/lab_pin.sym} 1820 250 0 0 {name=p54 lab=vee}
C {ind_q12.sym} 2100 250 0 0 {name=L1 l=160p f0=30g }
C {devices/lab_pin.sym} 2100 220 0 0 {name=p55 lab=vcc}
C {devices/lab_pin.sym} 2100 280 0 0 {name=p56 lab=outp}
T {160 ph, tunes the lo pins at 30 ghz} 2060 310 0 0 0.2 0.2 {}
C {ind_q12.sym} 0 500 0 0 {name=L2 l=160p f0=30g }
C {devices/lab_pin.sym} 0 470 0 0 {name=p57 lab=vcc}
C {devices/lab_pin.sym} 0 530 0 0 {name=p58 lab=outn}
C {sg13g2_pr/rppd.sym} 300 500 0 0 {name=R4 w=10u l=2.2u model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 470 0 0 {name=p59 lab=vcc}
C {devices/lab_pin.sym} 300 530 0 0 {name=p60 lab=outp}
T {64 ohm, sets 0.3 v peak} 260 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 500 0 0 {name=R5 w=10u l=2.2u model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 470 0 0 {name=p61 lab=vcc}
C {devices/lab_pin.sym} 600 530 0 0 {name=p62 lab=outn}
C {devices/parax_cap.sym} 900 500 0 0 {name=C4 value=3f gnd=vee m=1}
C {devices/lab_pin.sym} 900 490 0 0 {name=p63 lab=outp}
T {collector to tank} 860 560 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1200 500 0 0 {name=C5 value=3f gnd=vee m=1}
C {devices/lab_pin.sym} 1200 490 0 0 {name=p64 lab=outn}
C {devices/parax_cap.sym} 1500 500 0 0 {name=C6 value=3f gnd=vee m=1}
C {devices/lab_pin.sym} 1500 490 0 0 {name=p65 lab=tail}
C {devices/parax_cap.sym} 1800 500 0 0 {name=C7 value=5f gnd=vee m=1}
C {devices/lab_pin.sym} 1800 490 0 0 {name=p66 lab=line}
