v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=inp}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=inn}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=lop}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=lon}
C {devices/iopin.sym} -200 80 0 0 {name=p4 lab=outp}
C {devices/iopin.sym} -200 100 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} -200 120 0 0 {name=p6 lab=ibias}
C {devices/iopin.sym} -200 140 0 0 {name=p7 lab=vcc}
C {devices/iopin.sym} -200 160 0 0 {name=p8 lab=vee}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p9 lab=quad_p}
C {devices/lab_pin.sym} -20 0 0 0 {name=p10 lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=p11 lab=emit_p}
C {devices/lab_pin.sym} 20 0 0 0 {name=p12 lab=vee}
T {one emitter, light filter load} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=p13 lab=quad_n}
C {devices/lab_pin.sym} 280 0 0 0 {name=p14 lab=inn}
C {devices/lab_pin.sym} 320 30 0 0 {name=p15 lab=emit_n}
C {devices/lab_pin.sym} 320 0 0 0 {name=p16 lab=vee}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -30 0 0 {name=p17 lab=outp}
C {devices/lab_pin.sym} 580 0 0 0 {name=p18 lab=lo_p}
C {devices/lab_pin.sym} 620 30 0 0 {name=p19 lab=quad_p}
C {devices/lab_pin.sym} 620 0 0 0 {name=p20 lab=vee}
T {one emitter, fast switching} 560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 -30 0 0 {name=p21 lab=outn}
C {devices/lab_pin.sym} 880 0 0 0 {name=p22 lab=lo_n}
C {devices/lab_pin.sym} 920 30 0 0 {name=p23 lab=quad_p}
C {devices/lab_pin.sym} 920 0 0 0 {name=p24 lab=vee}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=p25 lab=outp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=p26 lab=lo_n}
C {devices/lab_pin.sym} 1220 30 0 0 {name=p27 lab=quad_n}
C {devices/lab_pin.sym} 1220 0 0 0 {name=p28 lab=vee}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=p29 lab=outn}
C {devices/lab_pin.sym} 1480 0 0 0 {name=p30 lab=lo_p}
C {devices/lab_pin.sym} 1520 30 0 0 {name=p31 lab=quad_n}
C {devices/lab_pin.sym} 1520 0 0 0 {name=p32 lab=vee}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=p33 lab=bias_gm}
C {devices/lab_pin.sym} 1780 0 0 0 {name=p34 lab=bias_gm}
C {devices/lab_pin.sym} 1820 30 0 0 {name=p35 lab=replica_e}
C {devices/lab_pin.sym} 1820 0 0 0 {name=p36 lab=vee}
T {gm replica at 0.2 ma} 1760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=R1 w=0.5e-6 l=5.77e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=p37 lab=inp}
C {devices/lab_pin.sym} 2100 30 0 0 {name=p38 lab=bias_gm}
T {3 kohm, high input impedance} 2060 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=R2 w=0.5e-6 l=5.77e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 220 0 0 {name=p39 lab=inn}
C {devices/lab_pin.sym} 0 280 0 0 {name=p40 lab=bias_gm}
C {sg13g2_pr/rppd.sym} 300 250 0 0 {name=R3 w=0.5e-6 l=7e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 220 0 0 {name=p41 lab=vcc}
C {devices/lab_pin.sym} 300 280 0 0 {name=p42 lab=bias_quad}
T {quad line feed, m11 clamp sets the level} 260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 250 0 0 {name=R4 w=0.5e-6 l=3.85e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 220 0 0 {name=p43 lab=bias_quad}
C {devices/lab_pin.sym} 600 280 0 0 {name=p44 lab=lo_p}
T {2 kohm lo bias feed} 560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 250 0 0 {name=R5 w=0.5e-6 l=3.85e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 220 0 0 {name=p45 lab=bias_quad}
C {devices/lab_pin.sym} 900 280 0 0 {name=p46 lab=lo_n}
C {sg13g2_pr/rppd.sym} 1200 250 0 0 {name=R6 w=0.5e-6 l=4.63e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 220 0 0 {name=p47 lab=replica_e}
C {devices/lab_pin.sym} 1200 280 0 0 {name=p48 lab=replica_foot}
T {sets the 0.4 v tail, with the degeneration drop scaled to 0.2 ma} 1160 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 250 0 0 {name=C1 w=14e-6 l=14e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 1500 220 0 0 {name=p49 lab=lop}
C {devices/lab_pin.sym} 1500 280 0 0 {name=p50 lab=lo_couple_p}
T {lo coupling, 0.3 pf} 1460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 250 0 0 {name=C2 w=14e-6 l=14e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 1800 220 0 0 {name=p51 lab=lon}
C {devices/lab_pin.sym} 1800 280 0 0 {name=p52 lab=lo_couple_n}
C {sg13g2_pr/cap_cmim.sym} 2100 250 0 0 {name=C3 w=14e-6 l=14e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 2100 220 0 0 {name=p53 lab=bias_quad}
C {devices/lab_pin.sym} 2100 280 0 0 {name=p54 lab=vcc}
T {quad line bypass} 2060 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=C4 w=12e-6 l=12e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=p55 lab=bias_gm}
C {devices/lab_pin.sym} 0 530 0 0 {name=p56 lab=vee}
T {gm line bypass} -40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 500 0 0 {name=M1 w=10u l=0.45u ng=1 m=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 470 0 0 {name=p57 lab=ibias}
C {devices/lab_pin.sym} 280 500 0 0 {name=p58 lab=ibias}
C {devices/lab_pin.sym} 320 530 0 0 {name=p59 lab=vee}
C {devices/lab_pin.sym} 320 500 0 0 {name=p60 lab=vee}
T {bias diode, 0.1 ma} 260 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=M2 w=290u l=0.45u ng=29 m=1 as=139.2p ad=139.2p ps=580.96u pd=580.96u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 470 0 0 {name=p61 lab=tail}
C {devices/lab_pin.sym} 580 500 0 0 {name=p62 lab=ibias}
C {devices/lab_pin.sym} 620 530 0 0 {name=p63 lab=vee}
C {devices/lab_pin.sym} 620 500 0 0 {name=p64 lab=vee}
T {tail 2.6 ma, saturated at 0.4 v} 560 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 500 0 0 {name=M3 w=3.7u l=0.45u ng=1 m=1 as=1.776p ad=1.776p ps=8.36u pd=8.36u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 470 0 0 {name=p65 lab=bias_quad}
C {devices/lab_pin.sym} 880 500 0 0 {name=p66 lab=ibias}
C {devices/lab_pin.sym} 920 530 0 0 {name=p67 lab=vee}
C {devices/lab_pin.sym} 920 500 0 0 {name=p68 lab=vee}
T {quad line sink} 860 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=M4 w=4.4u l=0.45u ng=1 m=1 as=2.112p ad=2.112p ps=9.76u pd=9.76u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 470 0 0 {name=p69 lab=gate_p}
C {devices/lab_pin.sym} 1180 500 0 0 {name=p70 lab=ibias}
C {devices/lab_pin.sym} 1220 530 0 0 {name=p71 lab=vee}
C {devices/lab_pin.sym} 1220 500 0 0 {name=p72 lab=vee}
T {pmos mirror feed} 1160 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 500 0 0 {name=M5 w=20u l=0.45u ng=2 m=1 as=9.6p ad=9.6p ps=40.96u pd=40.96u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1520 470 0 0 {name=p73 lab=replica_foot}
C {devices/lab_pin.sym} 1480 500 0 0 {name=p74 lab=enable}
C {devices/lab_pin.sym} 1520 530 0 0 {name=p75 lab=vee}
C {devices/lab_pin.sym} 1520 500 0 0 {name=p76 lab=vee}
T {replica foot switch} 1460 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 500 0 0 {name=M6 w=4u l=0.45u ng=1 m=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1820 470 0 0 {name=p77 lab=vcc}
C {devices/lab_pin.sym} 1780 500 0 0 {name=p78 lab=gate_p}
C {devices/lab_pin.sym} 1820 530 0 0 {name=p79 lab=gate_p}
C {devices/lab_pin.sym} 1820 500 0 0 {name=p80 lab=vcc}
T {pmos mirror diode} 1760 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 500 0 0 {name=M7 w=16u l=0.45u ng=2 m=1 as=7.68p ad=7.68p ps=32.96u pd=32.96u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2120 470 0 0 {name=p81 lab=vcc}
C {devices/lab_pin.sym} 2080 500 0 0 {name=p82 lab=gate_p}
C {devices/lab_pin.sym} 2120 530 0 0 {name=p83 lab=bias_gm}
C {devices/lab_pin.sym} 2120 500 0 0 {name=p84 lab=vcc}
T {replica source 0.2 ma} 2060 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 750 0 0 {name=M8 w=6u l=0.45u ng=1 m=1 as=2.88p ad=2.88p ps=12.96u pd=12.96u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 720 0 0 {name=p85 lab=vcc}
C {devices/lab_pin.sym} -20 750 0 0 {name=p86 lab=gate_p}
C {devices/lab_pin.sym} 20 780 0 0 {name=p87 lab=enable}
C {devices/lab_pin.sym} 20 750 0 0 {name=p88 lab=vcc}
T {bias present detector} -40 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 750 0 0 {name=M9 w=0.3u l=3u ng=1 m=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 720 0 0 {name=p89 lab=enable}
C {devices/lab_pin.sym} 280 750 0 0 {name=p90 lab=vcc}
C {devices/lab_pin.sym} 320 780 0 0 {name=p91 lab=vee}
C {devices/lab_pin.sym} 320 750 0 0 {name=p92 lab=vee}
T {detector pull-down} 260 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 750 0 0 {name=M10 w=2u l=0.45u ng=1 m=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 720 0 0 {name=p93 lab=vcc}
C {devices/lab_pin.sym} 580 750 0 0 {name=p94 lab=enable}
C {devices/lab_pin.sym} 620 780 0 0 {name=p95 lab=bias_gm}
C {devices/lab_pin.sym} 620 750 0 0 {name=p96 lab=vcc}
T {gm line pull-up when off} 560 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 750 0 0 {name=M11 w=20u l=0.45u ng=2 m=1 as=9.6p ad=9.6p ps=40.96u pd=40.96u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 720 0 0 {name=p97 lab=bias_quad}
C {devices/lab_pin.sym} 880 750 0 0 {name=p98 lab=bias_gm}
C {devices/lab_pin.sym} 920 780 0 0 {name=p99 lab=bias_gm}
C {devices/lab_pin.sym} 920 750 0 0 {name=p100 lab=bias_quad}
T {gm line clamp to quad line} 860 810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1000 0 0 {name=R7 w=4e-6 l=0.5e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 970 0 0 {name=p108 lab=lo_couple_p}
C {devices/lab_pin.sym} 900 1030 0 0 {name=p109 lab=lo_p}
T {50 ohm base stop, damps the lo port near 220 ghz} 860 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1000 0 0 {name=R8 w=4e-6 l=0.5e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 970 0 0 {name=p110 lab=lo_couple_n}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=p111 lab=lo_n}
C {sg13g2_pr/rppd.sym} 1500 1000 0 0 {name=R9 w=6e-6 l=0.4e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 970 0 0 {name=p200 lab=emit_p}
C {devices/lab_pin.sym} 1500 1030 0 0 {name=p201 lab=tail}
T {29 ohm degeneration, 1.6/gm, halves the filter load spread} 1460 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1000 0 0 {name=R10 w=6e-6 l=0.4e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 970 0 0 {name=p202 lab=emit_n}
C {devices/lab_pin.sym} 1800 1030 0 0 {name=p203 lab=tail}
