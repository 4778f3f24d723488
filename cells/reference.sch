v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=en}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=ib_lna}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=ib_spl}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=ib_rfi}
C {devices/iopin.sym} -200 80 0 0 {name=p4 lab=ib_rfq}
C {devices/iopin.sym} -200 100 0 0 {name=p5 lab=ib_ifi}
C {devices/iopin.sym} -200 120 0 0 {name=p6 lab=ib_ifq}
C {devices/iopin.sym} -200 140 0 0 {name=p7 lab=ib_lo}
C {devices/iopin.sym} -200 160 0 0 {name=p8 lab=vcc}
C {devices/iopin.sym} -200 180 0 0 {name=p9 lab=vee}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 Nx=1 model=npn13G2 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p10 lab=vbe1}
C {devices/lab_pin.sym} -20 0 0 0 {name=p11 lab=vbe1}
C {devices/lab_pin.sym} 20 30 0 0 {name=p12 lab=vee}
C {devices/lab_pin.sym} 20 0 0 0 {name=p13 lab=vee}
T {unit emitter} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2 Nx=8 model=npn13G2 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=p14 lab=vbe2}
C {devices/lab_pin.sym} 280 0 0 0 {name=p15 lab=vbe2}
C {devices/lab_pin.sym} 320 30 0 0 {name=p16 lab=vee}
C {devices/lab_pin.sym} 320 0 0 0 {name=p17 lab=vee}
T {8 emitters} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=2u l=7.55u model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=p18 lab=ptat}
C {devices/lab_pin.sym} 600 30 0 0 {name=p19 lab=vbe2}
T {delta-vbe across it} 560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M1 w=40u l=0.5u m=1 as=19.2p ad=19.2p ps=80.96u pd=80.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 920 -30 0 0 {name=p20 lab=ngate}
C {devices/lab_pin.sym} 880 0 0 0 {name=p21 lab=ngate}
C {devices/lab_pin.sym} 920 30 0 0 {name=p22 lab=vbe1}
C {devices/lab_pin.sym} 920 0 0 0 {name=p23 lab=vee}
T {64 ua, near weak inversion} 860 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M2 w=40u l=0.5u m=1 as=19.2p ad=19.2p ps=80.96u pd=80.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=p24 lab=pgate}
C {devices/lab_pin.sym} 1180 0 0 0 {name=p25 lab=ngate}
C {devices/lab_pin.sym} 1220 30 0 0 {name=p26 lab=ptat}
C {devices/lab_pin.sym} 1220 0 0 0 {name=p27 lab=vee}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M3 w=13u l=0.5u m=1 as=6.24p ad=6.24p ps=26.96u pd=26.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=p28 lab=vcc}
C {devices/lab_pin.sym} 1480 0 0 0 {name=p29 lab=pgate}
C {devices/lab_pin.sym} 1520 30 0 0 {name=p30 lab=ngate}
C {devices/lab_pin.sym} 1520 0 0 0 {name=p31 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=M4 w=13u l=0.5u m=1 as=6.24p ad=6.24p ps=26.96u pd=26.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=p32 lab=vcc}
C {devices/lab_pin.sym} 1780 0 0 0 {name=p33 lab=pgate}
C {devices/lab_pin.sym} 1820 30 0 0 {name=p34 lab=pgate}
C {devices/lab_pin.sym} 1820 0 0 0 {name=p35 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=M5 w=24u l=0.5u m=1 as=11.52p ad=11.52p ps=48.96u pd=48.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=p36 lab=ogate}
C {devices/lab_pin.sym} 2080 0 0 0 {name=p37 lab=ngate}
C {devices/lab_pin.sym} 2120 30 0 0 {name=p38 lab=vbe1}
C {devices/lab_pin.sym} 2120 0 0 0 {name=p39 lab=vee}
T {ptat share, also runs through q1} 2060 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=M6 w=35u l=0.5u m=1 as=16.8p ad=16.8p ps=70.96u pd=70.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 20 220 0 0 {name=p40 lab=ogate}
C {devices/lab_pin.sym} -20 250 0 0 {name=p41 lab=ngate}
C {devices/lab_pin.sym} 20 280 0 0 {name=p42 lab=ctat}
C {devices/lab_pin.sym} 20 250 0 0 {name=p43 lab=vee}
T {3x the density of m1, keeps the gate line light} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 250 0 0 {name=R2 w=2u l=35.25u model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 220 0 0 {name=p44 lab=ctat}
C {devices/lab_pin.sym} 300 280 0 0 {name=p45 lab=vee}
T {vbe/r share, trimmed for a flat output} 260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 250 0 0 {name=M7 w=12.5u l=0.5u m=2 as=6p ad=6p ps=25.96u pd=25.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 620 220 0 0 {name=p46 lab=vcc}
C {devices/lab_pin.sym} 580 250 0 0 {name=p47 lab=ogate}
C {devices/lab_pin.sym} 620 280 0 0 {name=p48 lab=ogate}
C {devices/lab_pin.sym} 620 250 0 0 {name=p49 lab=vcc}
T {200 ua, twice an output} 560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 250 0 0 {name=M10 w=12.5u l=0.5u m=1 as=6p ad=6p ps=25.96u pd=25.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 920 220 0 0 {name=p50 lab=vcc}
C {devices/lab_pin.sym} 880 250 0 0 {name=p51 lab=ogate}
C {devices/lab_pin.sym} 920 280 0 0 {name=p52 lab=ib_lna}
C {devices/lab_pin.sym} 920 250 0 0 {name=p53 lab=vcc}
T {100 ua outputs} 860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 250 0 0 {name=M11 w=12.5u l=0.5u m=1 as=6p ad=6p ps=25.96u pd=25.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 1220 220 0 0 {name=p54 lab=vcc}
C {devices/lab_pin.sym} 1180 250 0 0 {name=p55 lab=ogate}
C {devices/lab_pin.sym} 1220 280 0 0 {name=p56 lab=ib_spl}
C {devices/lab_pin.sym} 1220 250 0 0 {name=p57 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 250 0 0 {name=M12 w=12.5u l=0.5u m=1 as=6p ad=6p ps=25.96u pd=25.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 1520 220 0 0 {name=p58 lab=vcc}
C {devices/lab_pin.sym} 1480 250 0 0 {name=p59 lab=ogate}
C {devices/lab_pin.sym} 1520 280 0 0 {name=p60 lab=ib_rfi}
C {devices/lab_pin.sym} 1520 250 0 0 {name=p61 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 250 0 0 {name=M13 w=12.5u l=0.5u m=1 as=6p ad=6p ps=25.96u pd=25.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 1820 220 0 0 {name=p62 lab=vcc}
C {devices/lab_pin.sym} 1780 250 0 0 {name=p63 lab=ogate}
C {devices/lab_pin.sym} 1820 280 0 0 {name=p64 lab=ib_rfq}
C {devices/lab_pin.sym} 1820 250 0 0 {name=p65 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 250 0 0 {name=M14 w=12.5u l=0.5u m=4 as=6p ad=6p ps=25.96u pd=25.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {400 ua, four outputs, charges the if tail gates fast} 2060 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 220 0 0 {name=p66 lab=vcc}
C {devices/lab_pin.sym} 2080 250 0 0 {name=p67 lab=ogate}
C {devices/lab_pin.sym} 2120 280 0 0 {name=p68 lab=ib_ifi}
C {devices/lab_pin.sym} 2120 250 0 0 {name=p69 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=M15 w=12.5u l=0.5u m=4 as=6p ad=6p ps=25.96u pd=25.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {400 ua, as m14} -40 560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 470 0 0 {name=p70 lab=vcc}
C {devices/lab_pin.sym} -20 500 0 0 {name=p71 lab=ogate}
C {devices/lab_pin.sym} 20 530 0 0 {name=p72 lab=ib_ifq}
C {devices/lab_pin.sym} 20 500 0 0 {name=p73 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 500 0 0 {name=M16 w=12.5u l=0.5u m=1 as=6p ad=6p ps=25.96u pd=25.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 320 470 0 0 {name=p74 lab=vcc}
C {devices/lab_pin.sym} 280 500 0 0 {name=p75 lab=ogate}
C {devices/lab_pin.sym} 320 530 0 0 {name=p76 lab=ib_lo}
C {devices/lab_pin.sym} 320 500 0 0 {name=p77 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 500 0 0 {name=M20 w=13u l=0.5u m=1 as=6.24p ad=6.24p ps=26.96u pd=26.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 620 470 0 0 {name=p78 lab=vcc}
C {devices/lab_pin.sym} 580 500 0 0 {name=p79 lab=pgate}
C {devices/lab_pin.sym} 620 530 0 0 {name=p80 lab=kick}
C {devices/lab_pin.sym} 620 500 0 0 {name=p81 lab=vcc}
T {senses the core} 560 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 500 0 0 {name=M21 w=0.5u l=14u m=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 920 470 0 0 {name=p82 lab=kick}
C {devices/lab_pin.sym} 880 500 0 0 {name=p83 lab=vcc}
C {devices/lab_pin.sym} 920 530 0 0 {name=p84 lab=vee}
C {devices/lab_pin.sym} 920 500 0 0 {name=p85 lab=vee}
T {6 ua, releases near a tenth of the core current} 860 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 500 0 0 {name=M22 w=4u l=0.45u m=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 1220 470 0 0 {name=p86 lab=inject}
C {devices/lab_pin.sym} 1180 500 0 0 {name=p87 lab=kick}
C {devices/lab_pin.sym} 1220 530 0 0 {name=p88 lab=ngate}
C {devices/lab_pin.sym} 1220 500 0 0 {name=p89 lab=vcc}
T {injects about 0.4 ma} 1160 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 500 0 0 {name=M30 w=2u l=0.45u m=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 1520 470 0 0 {name=p90 lab=vcc}
C {devices/lab_pin.sym} 1480 500 0 0 {name=p91 lab=en}
C {devices/lab_pin.sym} 1520 530 0 0 {name=p92 lab=disable}
C {devices/lab_pin.sym} 1520 500 0 0 {name=p93 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 500 0 0 {name=M31 w=1u l=0.45u m=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 1820 470 0 0 {name=p94 lab=disable}
C {devices/lab_pin.sym} 1780 500 0 0 {name=p95 lab=en}
C {devices/lab_pin.sym} 1820 530 0 0 {name=p96 lab=vee}
C {devices/lab_pin.sym} 1820 500 0 0 {name=p97 lab=vee}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 500 0 0 {name=M32 w=2u l=0.45u m=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 2120 470 0 0 {name=p98 lab=vcc}
C {devices/lab_pin.sym} 2080 500 0 0 {name=p99 lab=disable}
C {devices/lab_pin.sym} 2120 530 0 0 {name=p100 lab=enable}
C {devices/lab_pin.sym} 2120 500 0 0 {name=p101 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 750 0 0 {name=M33 w=1u l=0.45u m=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 20 720 0 0 {name=p102 lab=enable}
C {devices/lab_pin.sym} -20 750 0 0 {name=p103 lab=disable}
C {devices/lab_pin.sym} 20 780 0 0 {name=p104 lab=vee}
C {devices/lab_pin.sym} 20 750 0 0 {name=p105 lab=vee}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 750 0 0 {name=M34 w=2u l=0.45u m=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 320 720 0 0 {name=p106 lab=vcc}
C {devices/lab_pin.sym} 280 750 0 0 {name=p107 lab=enable}
C {devices/lab_pin.sym} 320 780 0 0 {name=p108 lab=pgate}
C {devices/lab_pin.sym} 320 750 0 0 {name=p109 lab=vcc}
T {off state} 260 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 750 0 0 {name=M35 w=8u l=0.45u m=1 as=3.84p ad=3.84p ps=16.96u pd=16.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 620 720 0 0 {name=p110 lab=vcc}
C {devices/lab_pin.sym} 580 750 0 0 {name=p111 lab=enable}
C {devices/lab_pin.sym} 620 780 0 0 {name=p112 lab=ogate}
C {devices/lab_pin.sym} 620 750 0 0 {name=p113 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 750 0 0 {name=M36 w=10u l=0.45u m=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 920 720 0 0 {name=p114 lab=vcc}
C {devices/lab_pin.sym} 880 750 0 0 {name=p115 lab=disable}
C {devices/lab_pin.sym} 920 780 0 0 {name=p116 lab=inject}
C {devices/lab_pin.sym} 920 750 0 0 {name=p117 lab=vcc}
T {start-up armed while off, fires as en rises} 860 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 750 0 0 {name=M37 w=2u l=0.45u m=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {devices/lab_pin.sym} 1220 720 0 0 {name=p118 lab=ngate}
C {devices/lab_pin.sym} 1180 750 0 0 {name=p119 lab=disable}
C {devices/lab_pin.sym} 1220 780 0 0 {name=p120 lab=vee}
C {devices/lab_pin.sym} 1220 750 0 0 {name=p121 lab=vee}
C {devices/parax_cap.sym} 1500 750 0 0 {name=C1 value=10f gnd=vee m=1}
C {devices/lab_pin.sym} 1500 740 0 0 {name=p122 lab=ogate}
T {runs to seven outputs} 1460 810 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1800 750 0 0 {name=C2 value=3f gnd=vee m=1}
C {devices/lab_pin.sym} 1800 740 0 0 {name=p123 lab=ngate}
C {devices/parax_cap.sym} 2100 750 0 0 {name=C3 value=3f gnd=vee m=1}
C {devices/lab_pin.sym} 2100 740 0 0 {name=p124 lab=pgate}
