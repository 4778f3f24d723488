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
C {devices/iopin.sym} -200 140 0 0 {name=p7 lab=en}
C {devices/iopin.sym} -200 160 0 0 {name=p8 lab=vcc}
C {devices/iopin.sym} -200 180 0 0 {name=p9 lab=vee}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p10 lab=quad_p}
C {devices/lab_pin.sym} -20 0 0 0 {name=p11 lab=gm_p}
C {devices/lab_pin.sym} 20 30 0 0 {name=p12 lab=emit_p}
C {devices/lab_pin.sym} 20 0 0 0 {name=p13 lab=vee}
T {two emitters, 1 ma} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 320 -30 0 0 {name=p14 lab=quad_n}
C {devices/lab_pin.sym} 280 0 0 0 {name=p15 lab=gm_n}
C {devices/lab_pin.sym} 320 30 0 0 {name=p16 lab=emit_n}
C {devices/lab_pin.sym} 320 0 0 0 {name=p17 lab=vee}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -30 0 0 {name=p18 lab=outp}
C {devices/lab_pin.sym} 580 0 0 0 {name=p19 lab=lo_p}
C {devices/lab_pin.sym} 620 30 0 0 {name=p20 lab=quad_p}
C {devices/lab_pin.sym} 620 0 0 0 {name=p21 lab=vee}
T {one emitter, fast switching} 560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 -30 0 0 {name=p22 lab=outn}
C {devices/lab_pin.sym} 880 0 0 0 {name=p23 lab=lo_n}
C {devices/lab_pin.sym} 920 30 0 0 {name=p24 lab=quad_p}
C {devices/lab_pin.sym} 920 0 0 0 {name=p25 lab=vee}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=p26 lab=outp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=p27 lab=lo_n}
C {devices/lab_pin.sym} 1220 30 0 0 {name=p28 lab=quad_n}
C {devices/lab_pin.sym} 1220 0 0 0 {name=p29 lab=vee}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=p30 lab=outn}
C {devices/lab_pin.sym} 1480 0 0 0 {name=p31 lab=lo_p}
C {devices/lab_pin.sym} 1520 30 0 0 {name=p32 lab=quad_n}
C {devices/lab_pin.sym} 1520 0 0 0 {name=p33 lab=vee}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=p34 lab=bias_gm}
C {devices/lab_pin.sym} 1780 0 0 0 {name=p35 lab=bias_gm}
C {devices/lab_pin.sym} 1820 30 0 0 {name=p36 lab=replica_e}
C {devices/lab_pin.sym} 1820 0 0 0 {name=p37 lab=vee}
T {gm vbe replica, sets the gm line} 1760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=C1 w=10e-6 l=10e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=p38 lab=inp}
C {devices/lab_pin.sym} 2100 30 0 0 {name=p39 lab=gm_p}
T {if coupling, 0.15 pf} 2060 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 250 0 0 {name=C2 w=10e-6 l=10e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 0 220 0 0 {name=p40 lab=inn}
C {devices/lab_pin.sym} 0 280 0 0 {name=p41 lab=gm_n}
C {sg13g2_pr/rppd.sym} 300 250 0 0 {name=R1 w=0.5e-6 l=5.77e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 220 0 0 {name=p42 lab=bias_gm}
C {devices/lab_pin.sym} 300 280 0 0 {name=p43 lab=gm_p}
T {3 kohm base feed} 260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 250 0 0 {name=R2 w=0.5e-6 l=5.77e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 220 0 0 {name=p44 lab=bias_gm}
C {devices/lab_pin.sym} 600 280 0 0 {name=p45 lab=gm_n}
C {sg13g2_pr/rppd.sym} 900 250 0 0 {name=R3 w=20e-6 l=1.22e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 220 0 0 {name=p46 lab=emit_p}
C {devices/lab_pin.sym} 900 280 0 0 {name=p47 lab=tail}
T {20 ohm degeneration, wide for matching} 860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 250 0 0 {name=R4 w=20e-6 l=1.22e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 220 0 0 {name=p48 lab=emit_n}
C {devices/lab_pin.sym} 1200 280 0 0 {name=p49 lab=tail}
C {sg13g2_pr/rppd.sym} 1500 250 0 0 {name=R5 w=4e-6 l=6.68e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 220 0 0 {name=p50 lab=vcc}
C {devices/lab_pin.sym} 1500 280 0 0 {name=p51 lab=outp}
T {450 ohm load, wide for matching} 1460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 250 0 0 {name=R6 w=4e-6 l=6.68e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 220 0 0 {name=p52 lab=vcc}
C {devices/lab_pin.sym} 1800 280 0 0 {name=p53 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 2100 250 0 0 {name=C3 w=10e-6 l=10e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 2100 220 0 0 {name=p54 lab=lop}
C {devices/lab_pin.sym} 2100 280 0 0 {name=p55 lab=lo_couple_p}
T {lo coupling, 0.15 pf} 2060 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=C4 w=10e-6 l=10e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=p56 lab=lon}
C {devices/lab_pin.sym} 0 530 0 0 {name=p57 lab=lo_couple_n}
C {sg13g2_pr/rppd.sym} 300 500 0 0 {name=R7 w=0.5e-6 l=3.85e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 470 0 0 {name=p58 lab=bias_quad}
C {devices/lab_pin.sym} 300 530 0 0 {name=p59 lab=lo_p}
T {2 kohm lo bias feed} 260 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 500 0 0 {name=R8 w=0.5e-6 l=3.85e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 470 0 0 {name=p60 lab=bias_quad}
C {devices/lab_pin.sym} 600 530 0 0 {name=p61 lab=lo_n}
C {sg13g2_pr/cap_cmim.sym} 900 500 0 0 {name=C5 w=11.5e-6 l=11.5e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 900 470 0 0 {name=p62 lab=outp}
C {devices/lab_pin.sym} 900 530 0 0 {name=p63 lab=vee}
T {lo ripple filter, 0.2 pf} 860 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 500 0 0 {name=C6 w=11.5e-6 l=11.5e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 1200 470 0 0 {name=p64 lab=outn}
C {devices/lab_pin.sym} 1200 530 0 0 {name=p65 lab=vee}
C {sg13g2_pr/rppd.sym} 1500 500 0 0 {name=R11 w=4e-6 l=0.5e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 470 0 0 {name=p66 lab=lo_couple_p}
C {devices/lab_pin.sym} 1500 530 0 0 {name=p67 lab=lo_p}
T {50 ohm stopper, damps the quad base above 150 GHz} 1460 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 500 0 0 {name=R12 w=4e-6 l=0.5e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 470 0 0 {name=p68 lab=lo_couple_n}
C {devices/lab_pin.sym} 1800 530 0 0 {name=p69 lab=lo_n}
T {50 ohm stopper, damps the quad base above 150 GHz} 1760 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 500 0 0 {name=R9 w=0.5e-6 l=4.4e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 470 0 0 {name=p70 lab=replica_e}
C {devices/lab_pin.sym} 2100 530 0 0 {name=p71 lab=replica_foot}
T {holds the tail near 0.2 v} 2060 560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 750 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 720 0 0 {name=p72 lab=bias_quad}
C {devices/lab_pin.sym} -20 750 0 0 {name=p73 lab=bias_quad}
C {devices/lab_pin.sym} 20 780 0 0 {name=p74 lab=step}
C {devices/lab_pin.sym} 20 750 0 0 {name=p75 lab=vee}
T {one vbe from the gm line to the quad line, clamps the step on edges} -40 810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 750 0 0 {name=R10 w=1e-6 l=1.0e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 720 0 0 {name=p76 lab=step}
C {devices/lab_pin.sym} 300 780 0 0 {name=p77 lab=bias_gm}
T {40 mv added to the step} 260 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 750 0 0 {name=C7 w=26e-6 l=26e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 600 720 0 0 {name=p78 lab=bias_quad}
C {devices/lab_pin.sym} 600 780 0 0 {name=p79 lab=vcc}
T {quad line bypass, 1 pf} 560 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 750 0 0 {name=C14 w=18e-6 l=18e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 900 720 0 0 {name=p80 lab=bias_gm}
C {devices/lab_pin.sym} 900 780 0 0 {name=p81 lab=vcc}
T {gm line bypass, 0.5 pf} 860 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 750 0 0 {name=M1 w=160u l=1u ng=16 m=1 as=76.8p ad=76.8p ps=320.96u pd=320.96u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 720 0 0 {name=p82 lab=ibias}
C {devices/lab_pin.sym} 1180 750 0 0 {name=p83 lab=ibias}
C {devices/lab_pin.sym} 1220 780 0 0 {name=p84 lab=vee}
C {devices/lab_pin.sym} 1220 750 0 0 {name=p85 lab=vee}
T {bias diode, 0.4 ma, so the 5-pf gate line charges in a few ns; in parallel with the other if mixer} 1160 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 750 0 0 {name=M2 w=880u l=1u ng=88 m=1 as=422.4p ad=422.4p ps=1760.96u pd=1760.96u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1520 720 0 0 {name=p86 lab=tail}
C {devices/lab_pin.sym} 1480 750 0 0 {name=p87 lab=ibias}
C {devices/lab_pin.sym} 1520 780 0 0 {name=p88 lab=vee}
C {devices/lab_pin.sym} 1520 750 0 0 {name=p89 lab=vee}
T {tail, 5.5 diodes, 1-um gates for 0.5% i/q match} 1460 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 750 0 0 {name=M4 w=40u l=1u ng=4 m=1 as=19.2p ad=19.2p ps=80.96u pd=80.96u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1820 720 0 0 {name=p90 lab=gate_p}
C {devices/lab_pin.sym} 1780 750 0 0 {name=p91 lab=ibias}
C {devices/lab_pin.sym} 1820 780 0 0 {name=p92 lab=vee}
C {devices/lab_pin.sym} 1820 750 0 0 {name=p93 lab=vee}
T {pmos mirror feed} 1760 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 750 0 0 {name=M5 w=120u l=1u ng=12 m=1 as=57.6p ad=57.6p ps=240.96u pd=240.96u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2120 720 0 0 {name=p94 lab=replica_foot}
C {devices/lab_pin.sym} 2080 750 0 0 {name=p95 lab=ibias}
C {devices/lab_pin.sym} 2120 780 0 0 {name=p96 lab=vee}
C {devices/lab_pin.sym} 2120 750 0 0 {name=p97 lab=vee}
T {line sink, three times the line current, follows the tail gate} 2060 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=M6 w=40u l=0.45u ng=4 m=1 as=19.2p ad=19.2p ps=80.96u pd=80.96u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 970 0 0 {name=p98 lab=vcc}
C {devices/lab_pin.sym} -20 1000 0 0 {name=p99 lab=gate_p}
C {devices/lab_pin.sym} 20 1030 0 0 {name=p100 lab=gate_p}
C {devices/lab_pin.sym} 20 1000 0 0 {name=p101 lab=vcc}
T {pmos mirror diode} -40 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1000 0 0 {name=M7 w=40u l=0.45u ng=4 m=1 as=19.2p ad=19.2p ps=80.96u pd=80.96u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 970 0 0 {name=p102 lab=vcc}
C {devices/lab_pin.sym} 280 1000 0 0 {name=p103 lab=gate_p}
C {devices/lab_pin.sym} 320 1030 0 0 {name=p104 lab=bias_quad}
C {devices/lab_pin.sym} 320 1000 0 0 {name=p105 lab=vcc}
T {line source, 0.1 ma} 260 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=M8 w=2u l=0.45u ng=1 m=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 970 0 0 {name=p106 lab=vcc}
C {devices/lab_pin.sym} 580 1000 0 0 {name=p107 lab=enable}
C {devices/lab_pin.sym} 620 1030 0 0 {name=p108 lab=bias_quad}
C {devices/lab_pin.sym} 620 1000 0 0 {name=p109 lab=vcc}
T {quad line pull-up when the bias is gone} 560 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1000 0 0 {name=M9 w=35u l=0.45u ng=4 m=1 as=16.8p ad=16.8p ps=70.96u pd=70.96u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 970 0 0 {name=p110 lab=vcc}
C {devices/lab_pin.sym} 880 1000 0 0 {name=p111 lab=gate_p}
C {devices/lab_pin.sym} 920 1030 0 0 {name=p112 lab=enable}
C {devices/lab_pin.sym} 920 1000 0 0 {name=p113 lab=vcc}
T {bias present detector} 860 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=M10 w=0.3u l=1.5u ng=1 m=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 970 0 0 {name=p114 lab=enable}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=p115 lab=vcc}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=p116 lab=vee}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=p117 lab=vee}
T {detector pull-down} 1160 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1000 0 0 {name=M11 w=0.3u l=1u ng=1 m=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1520 970 0 0 {name=p118 lab=enable}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=p119 lab=disable}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=p120 lab=vee}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=p121 lab=vee}
T {detector hysteresis} 1460 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1000 0 0 {name=M12 w=2u l=0.45u ng=1 m=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1820 970 0 0 {name=p122 lab=vcc}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=p123 lab=enable}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=p124 lab=disable}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=p125 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1000 0 0 {name=M13 w=1u l=0.45u ng=1 m=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2120 970 0 0 {name=p126 lab=disable}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=p127 lab=enable}
C {devices/lab_pin.sym} 2120 1030 0 0 {name=p128 lab=vee}
C {devices/lab_pin.sym} 2120 1000 0 0 {name=p129 lab=vee}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1250 0 0 {name=M16 w=2u l=0.45u ng=1 m=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 1220 0 0 {name=p130 lab=vcc}
C {devices/lab_pin.sym} -20 1250 0 0 {name=p131 lab=enable}
C {devices/lab_pin.sym} 20 1280 0 0 {name=p132 lab=bias_gm}
C {devices/lab_pin.sym} 20 1250 0 0 {name=p133 lab=vcc}
T {gm line pull-up when the bias is gone} -40 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1250 0 0 {name=M17 w=8u l=0.45u ng=1 m=1 as=3.84p ad=3.84p ps=16.96u pd=16.96u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 1220 0 0 {name=p134 lab=vcc}
C {devices/lab_pin.sym} 280 1250 0 0 {name=p135 lab=en}
C {devices/lab_pin.sym} 320 1280 0 0 {name=p136 lab=bias_quad}
C {devices/lab_pin.sym} 320 1250 0 0 {name=p137 lab=vcc}
T {quad line pull-up while en is low, so the lines rise before the tail current falls} 260 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1250 0 0 {name=M18 w=2u l=0.45u ng=1 m=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 1220 0 0 {name=p138 lab=vcc}
C {devices/lab_pin.sym} 580 1250 0 0 {name=p139 lab=en}
C {devices/lab_pin.sym} 620 1280 0 0 {name=p140 lab=bias_gm}
C {devices/lab_pin.sym} 620 1250 0 0 {name=p141 lab=vcc}
T {gm line pull-up while en is low} 560 1310 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 900 1250 0 0 {name=C8 gnd=vee value=2f m=1}
C {devices/lab_pin.sym} 900 1240 0 0 {name=p142 lab=quad_p}
C {devices/parax_cap.sym} 1200 1250 0 0 {name=C9 gnd=vee value=2f m=1}
C {devices/lab_pin.sym} 1200 1240 0 0 {name=p143 lab=quad_n}
C {devices/parax_cap.sym} 1500 1250 0 0 {name=C10 gnd=vee value=3f m=1}
C {devices/lab_pin.sym} 1500 1240 0 0 {name=p144 lab=lo_p}
C {devices/parax_cap.sym} 1800 1250 0 0 {name=C11 gnd=vee value=3f m=1}
C {devices/lab_pin.sym} 1800 1240 0 0 {name=p145 lab=lo_n}
C {devices/parax_cap.sym} 2100 1250 0 0 {name=C12 gnd=vee value=5f m=1}
C {devices/lab_pin.sym} 2100 1240 0 0 {name=p146 lab=outp}
C {devices/parax_cap.sym} 0 1500 0 0 {name=C13 gnd=vee value=5f m=1}
C {devices/lab_pin.sym} 0 1490 0 0 {name=p147 lab=outn}
