v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=rfin}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=out}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=ibias}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=vcc}
C {devices/iopin.sym} -200 80 0 0 {name=p4 lab=vee}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 w=14e-6 l=14e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=p5 lab=rfin}
C {devices/lab_pin.sym} 0 30 0 0 {name=p6 lab=n1}
T {0.3 pF input block} -40 60 0 0 0.2 0.2 {}
C {ind_q12.sym} 300 0 0 0 {name=L1 spiceprefix=X l=110p f0=60g}
C {devices/lab_pin.sym} 300 -30 0 0 {name=p7 lab=n1}
C {devices/lab_pin.sym} 300 30 0 0 {name=p8 lab=b1}
T {tunes the input to 60 GHz} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q1 Nx=8 model=npn13G2 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=p9 lab=c1}
C {devices/lab_pin.sym} 580 0 0 0 {name=p10 lab=b1}
C {devices/lab_pin.sym} 620 30 0 0 {name=p11 lab=e1}
C {devices/lab_pin.sym} 620 0 0 0 {name=p12 lab=vee}
T {8 emitters, low rb for noise} 560 60 0 0 0.2 0.2 {}
C {ind_q12.sym} 900 0 0 0 {name=L2 spiceprefix=X l=34p f0=60g}
C {devices/lab_pin.sym} 900 -30 0 0 {name=p13 lab=e1}
C {devices/lab_pin.sym} 900 30 0 0 {name=p14 lab=vee}
T {sets the 50-ohm real part} 860 60 0 0 0.2 0.2 {}
C {ind_q12.sym} 1200 0 0 0 {name=L3 spiceprefix=X l=5p f0=60g}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=p15 lab=c1}
C {devices/lab_pin.sym} 1200 30 0 0 {name=p16 lab=e2}
T {5 pH series peaking, under the 6-pH re(zin) limit at ff_cold} 1160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Q2 Nx=3 model=npn13G2 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=p17 lab=out}
C {devices/lab_pin.sym} 1480 0 0 0 {name=p18 lab=nb2}
C {devices/lab_pin.sym} 1520 30 0 0 {name=p19 lab=e2}
C {devices/lab_pin.sym} 1520 0 0 0 {name=p20 lab=vee}
T {3 emitters, keeps q1 vce low at ff_hot} 1460 60 0 0 0.2 0.2 {}
C {ind_q12.sym} 1800 0 0 0 {name=L4 spiceprefix=X l=130p f0=60g}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=p21 lab=vcc}
C {devices/lab_pin.sym} 1800 30 0 0 {name=p22 lab=out}
T {load tank at 60 GHz} 1760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=R1 w=2e-6 l=0.9e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=p23 lab=vcc}
C {devices/lab_pin.sym} 2100 30 0 0 {name=p24 lab=out}
T {150 ohm, sets gain and flattens the band} 2060 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 250 0 0 {name=Q3 Nx=1 model=npn13G2 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=p25 lab=nc}
C {devices/lab_pin.sym} -20 250 0 0 {name=p26 lab=nr}
C {devices/lab_pin.sym} 20 280 0 0 {name=p27 lab=vee}
C {devices/lab_pin.sym} 20 250 0 0 {name=p28 lab=vee}
T {replica at the q1 current density} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 250 0 0 {name=R2 w=1e-6 l=2.04e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 220 0 0 {name=p29 lab=nc}
C {devices/lab_pin.sym} 300 280 0 0 {name=p30 lab=b1}
T {600 ohm, fast base line on wake} 260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 250 0 0 {name=R3 w=0.5e-6 l=9.3e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 220 0 0 {name=p31 lab=nc}
C {devices/lab_pin.sym} 600 280 0 0 {name=p32 lab=nr}
T {5k, copies the q1 base-current drop} 560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 250 0 0 {name=C2 w=44.7e-6 l=44.7e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 900 220 0 0 {name=p33 lab=nc}
C {devices/lab_pin.sym} 900 280 0 0 {name=p34 lab=vee}
T {3 pF, slows nc on wake} 860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 250 0 0 {name=M1 w=4u l=0.5u ng=1 m=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 0 {name=p35 lab=ibias}
C {devices/lab_pin.sym} 1180 250 0 0 {name=p36 lab=ibias}
C {devices/lab_pin.sym} 1220 280 0 0 {name=p37 lab=vee}
C {devices/lab_pin.sym} 1220 250 0 0 {name=p38 lab=vee}
T {ibias diode} 1160 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 250 0 0 {name=M2 w=4u l=0.5u ng=1 m=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 0 {name=p39 lab=nb2}
C {devices/lab_pin.sym} 1480 250 0 0 {name=p40 lab=ns}
C {devices/lab_pin.sym} 1520 280 0 0 {name=p41 lab=vee}
C {devices/lab_pin.sym} 1520 250 0 0 {name=p42 lab=vee}
T {100 uA, twice m8, never outpulls m6 at power-up} 1460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 250 0 0 {name=M3 w=5.4u l=0.5u ng=1 m=1 as=2.592p ad=2.592p ps=11.76u pd=11.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 220 0 0 {name=p43 lab=pg}
C {devices/lab_pin.sym} 1780 250 0 0 {name=p44 lab=ibias}
C {devices/lab_pin.sym} 1820 280 0 0 {name=p45 lab=vee}
C {devices/lab_pin.sym} 1820 250 0 0 {name=p46 lab=vee}
T {134 uA, 27 uA into R4, so the mirror barely moves with the pmos corner} 1760 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 250 0 0 {name=R4 w=0.5e-6 l=70.8e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 220 0 0 {name=p47 lab=vcc}
C {devices/lab_pin.sym} 2100 280 0 0 {name=p48 lab=pg}
T {36k, pmos turn-off within about 10 ns} 2060 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=M4 w=8u l=0.5u ng=1 m=1 as=3.84p ad=3.84p ps=16.96u pd=16.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=p49 lab=vcc}
C {devices/lab_pin.sym} -20 500 0 0 {name=p50 lab=pg}
C {devices/lab_pin.sym} 20 530 0 0 {name=p51 lab=pg}
C {devices/lab_pin.sym} 20 500 0 0 {name=p52 lab=vcc}
T {100 uA pmos diode} -40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 500 0 0 {name=M5 w=8u l=0.5u ng=1 m=6 as=3.84p ad=3.84p ps=16.96u pd=16.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=p53 lab=vcc}
C {devices/lab_pin.sym} 280 500 0 0 {name=p54 lab=pg}
C {devices/lab_pin.sym} 320 530 0 0 {name=p55 lab=nc}
C {devices/lab_pin.sym} 320 500 0 0 {name=p56 lab=vcc}
T {600 uA into the replica} 260 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 500 0 0 {name=M6 w=8u l=0.5u ng=1 m=5 as=3.84p ad=3.84p ps=16.96u pd=16.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=p57 lab=vcc}
C {devices/lab_pin.sym} 580 500 0 0 {name=p58 lab=pg}
C {devices/lab_pin.sym} 620 530 0 0 {name=p59 lab=nd}
C {devices/lab_pin.sym} 620 500 0 0 {name=p60 lab=vcc}
T {switch, triode at 100 uA} 560 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 500 0 0 {name=M7 w=4u l=0.5u ng=1 m=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 0 {name=p61 lab=vcc}
C {devices/lab_pin.sym} 880 500 0 0 {name=p62 lab=pg}
C {devices/lab_pin.sym} 920 530 0 0 {name=p63 lab=ns}
C {devices/lab_pin.sym} 920 500 0 0 {name=p64 lab=vcc}
T {50 uA, a tenth of m6} 860 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=M8 w=2u l=0.5u ng=1 m=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=p65 lab=ns}
C {devices/lab_pin.sym} 1180 500 0 0 {name=p66 lab=ns}
C {devices/lab_pin.sym} 1220 530 0 0 {name=p67 lab=vee}
C {devices/lab_pin.sym} 1220 500 0 0 {name=p68 lab=vee}
T {diode for the cascode sink} 1160 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 500 0 0 {name=R5 w=1e-6 l=12.4e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 470 0 0 {name=p69 lab=nd}
C {devices/lab_pin.sym} 1500 530 0 0 {name=p70 lab=nb2}
T {3.3k, cascode base drop} 1460 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 500 0 0 {name=C3 w=68e-6 l=68e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 1800 470 0 0 {name=p71 lab=nb2}
C {devices/lab_pin.sym} 1800 530 0 0 {name=p72 lab=nc}
T {7 pF, nb2 tracks nc on edges} 1760 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 500 0 0 {name=R6 w=0.5e-6 l=750e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 470 0 0 {name=p73 lab=vcc}
C {devices/lab_pin.sym} 2100 530 0 0 {name=p74 lab=nb2}
T {390k, nb2 near 0.7 vcc when off} 2060 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 750 0 0 {name=R7 w=0.5e-6 l=1250e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 720 0 0 {name=p75 lab=nb2}
C {devices/lab_pin.sym} 0 780 0 0 {name=p76 lab=nc}
T {650k keeper} -40 810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 750 0 0 {name=R8 w=0.5e-6 l=500e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 720 0 0 {name=p77 lab=nc}
C {devices/lab_pin.sym} 300 780 0 0 {name=p78 lab=vee}
T {260k, nc near 0.2 vcc when off} 260 810 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 600 750 0 0 {name=C4 value=2f gnd=vee m=1}
C {devices/lab_pin.sym} 600 740 0 0 {name=p79 lab=n1}
C {devices/parax_cap.sym} 900 750 0 0 {name=C5 value=2f gnd=vee m=1}
C {devices/lab_pin.sym} 900 740 0 0 {name=p80 lab=b1}
C {devices/parax_cap.sym} 1200 750 0 0 {name=C6 value=2f gnd=vee m=1}
C {devices/lab_pin.sym} 1200 740 0 0 {name=p81 lab=e1}
C {devices/parax_cap.sym} 1500 750 0 0 {name=C7 value=2f gnd=vee m=1}
C {devices/lab_pin.sym} 1500 740 0 0 {name=p82 lab=c1}
C {devices/parax_cap.sym} 1800 750 0 0 {name=C8 value=2f gnd=vee m=1}
C {devices/lab_pin.sym} 1800 740 0 0 {name=p83 lab=e2}
C {devices/parax_cap.sym} 2100 750 0 0 {name=C9 value=4f gnd=vee m=1}
C {devices/lab_pin.sym} 2100 740 0 0 {name=p84 lab=out}
C {devices/parax_cap.sym} 0 1000 0 0 {name=C10 value=3f gnd=vee m=1}
C {devices/lab_pin.sym} 0 990 0 0 {name=p85 lab=nb2}
