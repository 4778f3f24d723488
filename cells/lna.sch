v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -2040 160 0 1 {name=p0 lab=rfin}
C {devices/iopin.sym} 880 -520 0 0 {name=p1 lab=out}
C {devices/iopin.sym} -2040 -100 0 1 {name=p2 lab=ibias}
C {devices/iopin.sym} -2040 -700 0 1 {name=p3 lab=vcc}
C {devices/iopin.sym} -2040 360 0 1 {name=p4 lab=vee}
C {sg13g2_pr/sg13_hv_nmos.sym} -1840 -100 0 0 {name=M1 w=4u l=0.5u ng=1 m=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X}
N -1820 -70 -1820 0 {}
N -1820 -100 -1790 -100 {}
N -1790 -100 -1790 0 {}
N -2040 -100 -1920 -100 {}
N -1920 -100 -1860 -100 {}
N -1920 -100 -1920 -170 {}
N -1920 -170 -1820 -170 {}
N -1820 -170 -1820 -130 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1620 -100 0 0 {name=M3 w=5.4u l=0.5u ng=1 m=1 as=2.592p ad=2.592p ps=11.76u pd=11.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X}
N -1600 -70 -1600 0 {}
N -1600 -100 -1570 -100 {}
N -1570 -100 -1570 0 {}
N -1820 -170 -1700 -170 {}
N -1700 -170 -1700 -100 {}
N -1700 -100 -1640 -100 {}
N -1600 -130 -1600 -520 {}
C {sg13g2_pr/rppd.sym} -1800 -580 0 1 {name=R4 w=0.5e-6 l=70.8e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N -1800 -610 -1800 -700 {}
N -1800 -550 -1800 -520 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1700 -600 0 0 {name=M4 w=8u l=0.5u ng=1 m=1 as=3.84p ad=3.84p ps=16.96u pd=16.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X}
N -1680 -630 -1680 -700 {}
N -1680 -600 -1650 -600 {}
N -1650 -600 -1650 -700 {}
N -1680 -570 -1680 -520 {}
N -1720 -600 -1720 -520 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1300 -600 0 0 {name=M5 w=8u l=0.5u ng=1 m=6 as=3.84p ad=3.84p ps=16.96u pd=16.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X}
N -1280 -630 -1280 -700 {}
N -1280 -600 -1250 -600 {}
N -1250 -600 -1250 -700 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -600 0 0 {name=M6 w=8u l=0.5u ng=1 m=5 as=3.84p ad=3.84p ps=16.96u pd=16.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X}
N -680 -630 -680 -700 {}
N -680 -600 -650 -600 {}
N -650 -600 -650 -700 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -480 -600 0 0 {name=M7 w=4u l=0.5u ng=1 m=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X}
N -460 -630 -460 -700 {}
N -460 -600 -430 -600 {}
N -430 -600 -430 -700 {}
N -1800 -520 -1720 -520 {}
N -1720 -520 -1680 -520 {}
N -1680 -520 -1600 -520 {}
N -1600 -520 -1480 -520 {}
N -1480 -520 -1320 -520 {}
N -1320 -520 -1320 -600 {}
N -1320 -520 -720 -520 {}
N -720 -520 -720 -600 {}
N -720 -520 -500 -520 {}
N -500 -520 -500 -600 {}
C {devices/lab_wire.sym} -1480 -520 0 0 {name=p5 lab=pg}
T {36k, pmos turn-off within about 10 ns} -2000 -660 0 0 0.2 0.2 {}
T {100 uA pmos diode} -1720 -680 0 0 0.2 0.2 {}
T {600 uA into the replica} -1320 -680 0 0 0.2 0.2 {}
T {switch, triode at 100 uA} -720 -680 0 0 0.2 0.2 {}
T {50 uA, a tenth of m6} -500 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -1300 -60 0 0 {name=Q3 Nx=1 model=npn13G2 spiceprefix=X}
N -1280 -570 -1280 -280 {}
N -1280 -280 -1280 -240 {}
N -1280 -240 -1280 -200 {}
N -1280 -200 -1280 -90 {}
N -1280 -30 -1280 0 {}
N -1280 -60 -1250 -60 {}
N -1250 -60 -1250 0 {}
C {sg13g2_pr/rppd.sym} -1380 -230 0 1 {name=R3 w=0.5e-6 l=9.3e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N -1380 -260 -1380 -280 {}
N -1380 -280 -1280 -280 {}
N -1380 -200 -1380 -60 {}
N -1380 -60 -1320 -60 {}
C {devices/lab_wire.sym} -1280 -240 0 0 {name=p6 lab=nc}
C {sg13g2_pr/cap_cmim.sym} -1140 -100 0 0 {name=C2 w=44.7e-6 l=44.7e-6 model=cap_cmim spiceprefix=X m=1}
N -1140 -130 -1140 -200 {}
N -1140 -70 -1140 0 {}
C {sg13g2_pr/rppd.sym} -1020 -60 0 0 {name=R8 w=0.5e-6 l=500e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N -1020 -90 -1020 -200 {}
N -1020 -30 -1020 0 {}
N -1880 0 -1820 0 {}
N -1820 0 -1790 0 {}
N -1790 0 -1600 0 {}
N -1600 0 -1570 0 {}
N -1570 0 -1280 0 {}
N -1280 0 -1250 0 {}
N -1250 0 -1140 0 {}
N -1140 0 -1020 0 {}
C {devices/lab_pin.sym} -1880 0 0 0 {name=p7 lab=vee}
C {sg13g2_pr/cap_cmim.sym} -920 -250 0 0 {name=C3 w=68e-6 l=68e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/rppd.sym} -800 -250 0 0 {name=R7 w=0.5e-6 l=1250e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N -920 -220 -920 -200 {}
N -800 -220 -800 -200 {}
C {sg13g2_pr/rppd.sym} -760 60 0 0 {name=R2 w=1e-6 l=2.04e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N -760 -200 -760 30 {}
N -760 90 -760 160 {}
N -1280 -200 -1140 -200 {}
N -1140 -200 -1020 -200 {}
N -1020 -200 -920 -200 {}
N -920 -200 -800 -200 {}
N -800 -200 -760 -200 {}
C {sg13g2_pr/rppd.sym} -680 -400 0 0 {name=R5 w=1e-6 l=12.4e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N -680 -570 -680 -430 {}
N -680 -370 -680 -300 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -440 -110 0 1 {name=M8 w=2u l=0.5u ng=1 m=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X}
N -460 -80 -460 0 {}
N -460 -110 -490 -110 {}
N -490 -110 -490 0 {}
N -460 -570 -460 -170 {}
N -460 -170 -460 -140 {}
N -420 -110 -420 -170 {}
N -420 -170 -460 -170 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -110 0 0 {name=M2 w=4u l=0.5u ng=1 m=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X}
N -280 -80 -280 0 {}
N -280 -110 -250 -110 {}
N -250 -110 -250 0 {}
N -420 -110 -320 -110 {}
N -280 -140 -280 -300 {}
N -490 0 -460 0 {}
N -460 0 -280 0 {}
N -280 0 -250 0 {}
N -250 0 -210 0 {}
C {devices/lab_pin.sym} -210 0 0 1 {name=p8 lab=vee}
C {sg13g2_pr/rppd.sym} -240 -450 0 0 {name=R6 w=0.5e-6 l=750e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N -240 -480 -240 -700 {}
N -240 -420 -240 -300 {}
N -920 -280 -920 -300 {}
N -800 -280 -800 -300 {}
C {devices/parax_cap.sym} 60 -290 0 0 {name=C10 value=3f gnd=vee m=1}
N -920 -300 -800 -300 {}
N -800 -300 -680 -300 {}
N -680 -300 -280 -300 {}
N -280 -300 -240 -300 {}
N -240 -300 60 -300 {}
N 60 -300 160 -300 {}
N 160 -300 360 -300 {}
C {devices/lab_wire.sym} 160 -300 0 0 {name=p9 lab=nb2}
C {sg13g2_pr/cap_cmim.sym} -1800 160 3 0 {name=C1 w=14e-6 l=14e-6 model=cap_cmim spiceprefix=X m=1}
N -2040 160 -1830 160 {}
C {devices/parax_cap.sym} -1700 170 0 0 {name=C4 value=2f gnd=vee m=1}
C {ind_q12.sym} -1600 160 3 0 {name=L1 spiceprefix=X l=110p f0=60g}
N -1770 160 -1700 160 {}
N -1700 160 -1630 160 {}
C {devices/parax_cap.sym} 180 170 0 0 {name=C5 value=2f gnd=vee m=1}
N -1570 160 -760 160 {}
N -760 160 180 160 {}
N 180 160 360 160 {}
C {ind_q12.sym} 400 -600 0 0 {name=L4 spiceprefix=X l=130p f0=60g}
C {sg13g2_pr/rppd.sym} 540 -600 0 0 {name=R1 w=2e-6 l=0.9e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N 400 -630 400 -700 {}
N 540 -630 540 -700 {}
N 400 -570 400 -520 {}
N 540 -570 540 -520 {}
C {devices/parax_cap.sym} 700 -510 0 0 {name=C9 value=4f gnd=vee m=1}
N 400 -520 540 -520 {}
N 540 -520 700 -520 {}
N 700 -520 880 -520 {}
C {sg13g2_pr/npn13G2.sym} 380 -300 0 0 {name=Q2 Nx=3 model=npn13G2 spiceprefix=X}
N 400 -520 400 -330 {}
N 400 -300 480 -300 {}
C {devices/lab_pin.sym} 480 -300 0 1 {name=p10 lab=vee}
C {ind_q12.sym} 400 -80 2 1 {name=L3 spiceprefix=X l=5p f0=60g}
N 400 -270 400 -200 {}
N 400 -200 400 -110 {}
C {devices/parax_cap.sym} 340 -190 0 0 {name=C8 value=2f gnd=vee m=1}
N 400 -200 340 -200 {}
N 400 -50 400 40 {}
N 400 40 340 40 {}
C {devices/parax_cap.sym} 340 50 0 0 {name=C7 value=2f gnd=vee m=1}
C {sg13g2_pr/npn13G2.sym} 380 160 0 0 {name=Q1 Nx=8 model=npn13G2 spiceprefix=X}
N 400 40 400 130 {}
N 400 160 480 160 {}
C {devices/lab_pin.sym} 480 160 0 1 {name=p11 lab=vee}
C {ind_q12.sym} 400 260 0 0 {name=L2 spiceprefix=X l=34p f0=60g}
N 400 190 400 210 {}
N 400 210 400 230 {}
N 400 210 340 210 {}
C {devices/parax_cap.sym} 340 220 0 0 {name=C6 value=2f gnd=vee m=1}
N 400 290 400 360 {}
N -2040 360 400 360 {}
N -2040 -700 -1800 -700 {}
N -1800 -700 -1680 -700 {}
N -1680 -700 -1650 -700 {}
N -1650 -700 -1280 -700 {}
N -1280 -700 -1250 -700 {}
N -1250 -700 -680 -700 {}
N -680 -700 -650 -700 {}
N -650 -700 -460 -700 {}
N -460 -700 -430 -700 {}
N -430 -700 -240 -700 {}
N -240 -700 400 -700 {}
N 400 -700 540 -700 {}
T {ibias diode} -1890 20 0 0 0.2 0.2 {}
T {134 uA, 27 uA into R4, so the mirror barely moves with the pmos corner} -1700 40 0 0 0.2 0.2 {}
T {replica at the q1 current density} -1340 20 0 0 0.2 0.2 {}
T {5k, copies the q1 base-current drop} -1560 -300 0 0 0.2 0.2 {}
T {3 pF, slows nc on wake} -1180 40 0 0 0.2 0.2 {}
T {260k, nc near 0.2 vcc when off} -1040 20 0 0 0.2 0.2 {}
T {7 pF, nb2 tracks nc on edges} -1100 -285 0 0 0.2 0.2 {}
T {650k keeper} -630 -260 0 0 0.2 0.2 {}
T {600 ohm, fast base line on wake} -740 120 0 0 0.2 0.2 {}
T {3.3k, cascode base drop} -660 -460 0 0 0.2 0.2 {}
T {diode for the cascode sink} -640 -150 0 0 0.2 0.2 {}
T {100 uA, twice m8, never outpulls m6 at power-up} -265 -190 0 0 0.2 0.2 {}
T {390k, nb2 near 0.7 vcc when off} -220 -500 0 0 0.2 0.2 {}
T {0.3 pF input block} -1900 200 0 0 0.2 0.2 {}
T {tunes the input to 60 GHz} -1660 200 0 0 0.2 0.2 {}
T {load tank at 60 GHz} 280 -665 0 0 0.2 0.2 {}
T {150 ohm, sets gain and flattens the band} 560 -660 0 0 0.2 0.2 {}
T {3 emitters, keeps q1 vce low at ff_hot} 540 -310 0 0 0.2 0.2 {}
T {5 pH series peaking, under the 6-pH re(zin) limit at ff_cold} 540 -90 0 0 0.2 0.2 {}
T {8 emitters, low rb for noise} 540 150 0 0 0.2 0.2 {}
T {sets the 50-ohm real part} 540 250 0 0 0.2 0.2 {}
