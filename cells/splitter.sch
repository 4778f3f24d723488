v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=in}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=outn}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=ibias}
C {devices/iopin.sym} -200 80 0 0 {name=p4 lab=vcc}
C {devices/iopin.sym} -200 100 0 0 {name=p5 lab=vee}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 w=18e-6 l=18e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=p6 lab=in}
C {devices/lab_pin.sym} 0 30 0 0 {name=p7 lab=ba}
T {0.5 pF input block} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q1 Nx=4 model=npn13G2 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=p8 lab=ca}
C {devices/lab_pin.sym} 280 0 0 0 {name=p9 lab=ba}
C {devices/lab_pin.sym} 320 30 0 0 {name=p10 lab=tail}
C {devices/lab_pin.sym} 320 0 0 0 {name=p11 lab=vee}
T {4 emitters at 3 mA} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q2 Nx=4 model=npn13G2 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=p12 lab=cb}
C {devices/lab_pin.sym} 580 0 0 0 {name=p13 lab=bb}
C {devices/lab_pin.sym} 620 30 0 0 {name=p14 lab=tail}
C {devices/lab_pin.sym} 620 0 0 0 {name=p15 lab=vee}
T {4 emitters at 3 mA} 560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C2 w=20e-6 l=20e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=p16 lab=bb}
C {devices/lab_pin.sym} 900 30 0 0 {name=p17 lab=vee}
T {0.6 pF, q2 base to ac ground} 860 60 0 0 0.2 0.2 {}
C {ind_q12.sym} 1200 0 0 0 {name=L1 spiceprefix=X l=125p f0=60g}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=p18 lab=vcc}
C {devices/lab_pin.sym} 1200 30 0 0 {name=p19 lab=ca}
T {load at 60 GHz with the filter} 1160 60 0 0 0.2 0.2 {}
C {ind_q12.sym} 1500 0 0 0 {name=L2 spiceprefix=X l=125p f0=60g}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=p20 lab=vcc}
C {devices/lab_pin.sym} 1500 30 0 0 {name=p21 lab=cb}
T {load at 60 GHz with the filter} 1460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C3 w=18e-6 l=18e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=p22 lab=cb}
C {devices/lab_pin.sym} 1800 30 0 0 {name=p23 lab=outp}
T {0.5 pF output block} 1760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=C4 w=18e-6 l=18e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=p24 lab=ca}
C {devices/lab_pin.sym} 2100 30 0 0 {name=p25 lab=outn}
T {0.5 pF output block} 2060 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=R1 w=4e-6 l=0.81e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 220 0 0 {name=p26 lab=tail}
C {devices/lab_pin.sym} 0 280 0 0 {name=p27 lab=tm}
T {70 ohm, hides the tail drain capacitance} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 250 0 0 {name=M1 w=3u l=0.5u ng=1 m=62 as=1.44p ad=1.44p ps=6.96u pd=6.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=p28 lab=tm}
C {devices/lab_pin.sym} 280 250 0 0 {name=p29 lab=ibias}
C {devices/lab_pin.sym} 320 280 0 0 {name=p30 lab=vee}
C {devices/lab_pin.sym} 320 250 0 0 {name=p31 lab=vee}
T {6 mA tail} 260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 250 0 0 {name=M2 w=3u l=0.5u ng=1 m=1 as=1.44p ad=1.44p ps=6.96u pd=6.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=p32 lab=ibias}
C {devices/lab_pin.sym} 580 250 0 0 {name=p33 lab=ibias}
C {devices/lab_pin.sym} 620 280 0 0 {name=p34 lab=vee}
C {devices/lab_pin.sym} 620 250 0 0 {name=p35 lab=vee}
T {ibias diode} 560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 250 0 0 {name=M3 w=3u l=0.5u ng=1 m=2 as=1.44p ad=1.44p ps=6.96u pd=6.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 0 {name=p36 lab=nbs}
C {devices/lab_pin.sym} 880 250 0 0 {name=p37 lab=ibias}
C {devices/lab_pin.sym} 920 280 0 0 {name=p38 lab=vee}
C {devices/lab_pin.sym} 920 250 0 0 {name=p39 lab=vee}
T {200 uA for the base drop} 860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 250 0 0 {name=R2 w=1e-6 l=5.6e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 220 0 0 {name=p40 lab=vcc}
C {devices/lab_pin.sym} 1200 280 0 0 {name=p41 lab=nbs}
T {1.6k, 0.35 V drop} 1160 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 250 0 0 {name=C5 w=20e-6 l=20e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 1500 220 0 0 {name=p42 lab=nbs}
C {devices/lab_pin.sym} 1500 280 0 0 {name=p43 lab=vee}
T {0.6 pF base line decoupling} 1460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 250 0 0 {name=R3 w=1e-6 l=7.4e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 220 0 0 {name=p44 lab=nbs}
C {devices/lab_pin.sym} 1800 280 0 0 {name=p45 lab=ba}
T {2k, equal base feeds} 1760 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 250 0 0 {name=R4 w=1e-6 l=7.4e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 220 0 0 {name=p46 lab=nbs}
C {devices/lab_pin.sym} 2100 280 0 0 {name=p47 lab=bb}
T {2k, equal base feeds} 2060 310 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 0 500 0 0 {name=C6 value=4f gnd=vee m=1}
C {devices/lab_pin.sym} 0 490 0 0 {name=p48 lab=ca}
C {devices/parax_cap.sym} 300 500 0 0 {name=C7 value=4f gnd=vee m=1}
C {devices/lab_pin.sym} 300 490 0 0 {name=p49 lab=cb}
C {devices/parax_cap.sym} 600 500 0 0 {name=C8 value=2f gnd=vee m=1}
C {devices/lab_pin.sym} 600 490 0 0 {name=p50 lab=ba}
C {devices/parax_cap.sym} 900 500 0 0 {name=C9 value=2f gnd=vee m=1}
C {devices/lab_pin.sym} 900 490 0 0 {name=p51 lab=bb}
C {devices/parax_cap.sym} 1200 500 0 0 {name=C10 value=3f gnd=vee m=1}
C {devices/lab_pin.sym} 1200 490 0 0 {name=p52 lab=tail}
