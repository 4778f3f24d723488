v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -160 260 0 1 {name=p0 lab=inp}
C {devices/iopin.sym} 1060 260 0 0 {name=p1 lab=inn}
C {devices/iopin.sym} -700 -150 0 1 {name=p2 lab=lop}
C {devices/iopin.sym} -700 50 0 1 {name=p3 lab=lon}
C {devices/iopin.sym} 900 -110 0 0 {name=p4 lab=outp}
C {devices/iopin.sym} 900 -150 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} 1980 380 0 0 {name=p6 lab=ibias}
C {devices/iopin.sym} 2010 -320 0 1 {name=p7 lab=en}
C {devices/iopin.sym} 3850 -420 0 0 {name=p8 lab=vcc}
C {devices/iopin.sym} 3850 600 0 0 {name=p9 lab=vee}
N -700 -150 -560 -150 {}
C {sg13g2_pr/cap_cmim.sym} -560 -120 0 0 {name=C3 w=10e-6 l=10e-6 model=cap_cmim spiceprefix=X m=1}
N -560 -90 -560 -60 {}
C {devices/lab_wire.sym} -560 -75 0 0 {name=l1 lab=lo_couple_p}
C {sg13g2_pr/rppd.sym} -560 -30 0 1 {name=R11 w=4e-6 l=0.5e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N -560 0 -300 0 {}
N -300 0 -220 0 {}
N -220 0 -120 0 {}
N -120 0 150 0 {}
C {sg13g2_pr/rppd.sym} -300 60 2 0 {name=R7 w=0.5e-6 l=1.0e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N -300 0 -300 30 {}
C {devices/lab_pin.sym} -300 90 0 1 {name=l2 lab=bias_quad}
C {devices/parax_cap.sym} -220 10 0 0 {name=C10 gnd=vee value=3f m=1}
C {devices/lab_wire.sym} 60 0 0 0 {name=l3 lab=lo_p}
N -120 0 -120 130 {}
N -120 130 790 130 {}
N 790 130 790 0 {}
N 790 0 750 0 {}
T {lo coupling, 0.15 pf} -680 -200 0 0 0.2 0.2 {}
T {50 ohm stopper, damps the quad base above 150 GHz} -530 -45 0 0 0.2 0.2 {}
T {650 ohm lo bias feed, damps the quad base near 240 GHz} -285 45 0 0 0.2 0.2 {}
N -700 50 -560 50 {}
C {sg13g2_pr/cap_cmim.sym} -560 80 0 0 {name=C4 w=10e-6 l=10e-6 model=cap_cmim spiceprefix=X m=1}
N -560 110 -560 140 {}
C {devices/lab_wire.sym} -560 125 0 0 {name=l4 lab=lo_couple_n}
C {sg13g2_pr/rppd.sym} -560 170 0 1 {name=R12 w=4e-6 l=0.5e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N -560 200 -380 200 {}
N -380 200 -280 200 {}
N -280 200 -200 200 {}
N -200 200 -200 100 {}
N -200 100 450 100 {}
N 450 100 450 0 {}
C {sg13g2_pr/rppd.sym} -380 260 2 0 {name=R8 w=0.5e-6 l=1.0e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N -380 200 -380 230 {}
C {devices/lab_pin.sym} -380 290 0 1 {name=l5 lab=bias_quad}
C {devices/parax_cap.sym} -280 210 0 0 {name=C11 gnd=vee value=3f m=1}
C {devices/lab_wire.sym} 140 100 0 0 {name=l6 lab=lo_n}
T {50 ohm stopper, damps the quad base above 150 GHz} -530 155 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 170 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 370 0 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 530 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 730 0 0 1 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 190 0 0 1 {name=l7 lab=vee}
C {devices/lab_pin.sym} 350 0 0 0 {name=l8 lab=vee}
C {devices/lab_pin.sym} 550 0 0 1 {name=l9 lab=vee}
C {devices/lab_pin.sym} 710 0 0 0 {name=l10 lab=vee}
N 390 0 450 0 {}
N 450 0 510 0 {}
N 190 30 190 60 {}
N 190 60 270 60 {}
N 350 30 350 60 {}
N 350 60 270 60 {}
N 270 60 270 190 {}
N 270 190 270 230 {}
C {devices/lab_wire.sym} 270 90 0 0 {name=l11 lab=quad_p}
N 550 30 550 60 {}
N 550 60 630 60 {}
N 710 30 710 60 {}
N 710 60 630 60 {}
N 630 60 630 190 {}
N 630 190 630 230 {}
C {devices/lab_wire.sym} 630 90 0 0 {name=l12 lab=quad_n}
N 270 190 300 190 {}
C {devices/parax_cap.sym} 300 200 0 0 {name=C8 gnd=vee value=2f m=1}
N 630 190 600 190 {}
C {devices/parax_cap.sym} 600 200 0 1 {name=C9 gnd=vee value=2f m=1}
T {one emitter, fast switching} 375 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 190 -330 0 1 {name=R5 w=4e-6 l=6.68e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 710 -330 0 0 {name=R6 w=4e-6 l=6.68e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N 190 -360 190 -420 {}
N 710 -360 710 -420 {}
N 190 -30 190 -110 {}
N 190 -110 190 -275 {}
N 190 -275 190 -300 {}
N 710 -30 710 -150 {}
N 710 -150 710 -275 {}
N 710 -275 710 -300 {}
N 350 -30 350 -150 {}
N 550 -30 550 -110 {}
N 190 -110 550 -110 {}
N 550 -110 900 -110 {}
N 350 -150 710 -150 {}
N 710 -150 900 -150 {}
N 190 -275 120 -275 {}
N 120 -275 20 -275 {}
C {devices/parax_cap.sym} 120 -265 0 1 {name=C12 gnd=vee value=5f m=1}
C {sg13g2_pr/cap_cmim.sym} 20 -245 0 1 {name=C5 w=11.5e-6 l=11.5e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 20 -215 3 0 {name=l13 lab=vee}
N 710 -275 780 -275 {}
N 780 -275 880 -275 {}
C {devices/parax_cap.sym} 780 -265 0 0 {name=C13 gnd=vee value=5f m=1}
C {sg13g2_pr/cap_cmim.sym} 880 -245 0 0 {name=C6 w=11.5e-6 l=11.5e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 880 -215 3 0 {name=l14 lab=vee}
T {450 ohm load, wide for matching} 230 -400 0 0 0.2 0.2 {}
T {lo ripple filter, 0.2 pf} -250 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 250 260 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 650 260 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 170 180 0 0 {name=Q1b model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 730 180 0 1 {name=Q2b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 190 180 0 1 {name=l40 lab=vee}
C {devices/lab_pin.sym} 710 180 0 0 {name=l41 lab=vee}
N 150 180 150 260 {}
N 190 150 190 120 {}
N 190 120 270 120 {}
N 190 210 210 210 {}
N 210 210 210 305 {}
N 210 305 270 305 {}
N 750 180 750 260 {}
N 710 150 710 120 {}
N 710 120 630 120 {}
N 710 210 690 210 {}
N 690 210 690 305 {}
N 690 305 630 305 {}
C {devices/lab_pin.sym} 270 260 0 1 {name=l15 lab=vee}
C {devices/lab_pin.sym} 630 260 0 0 {name=l16 lab=vee}
N -160 260 -90 260 {}
C {sg13g2_pr/cap_cmim.sym} -60 260 3 0 {name=C1 w=10e-6 l=10e-6 model=cap_cmim spiceprefix=X m=1}
N -30 260 130 260 {}
N 130 260 230 260 {}
C {devices/lab_wire.sym} 190 260 0 0 {name=l17 lab=gm_p}
C {sg13g2_pr/rppd.sym} 100 330 3 1 {name=R1 w=0.5e-6 l=5.77e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N 130 330 130 260 {}
C {devices/lab_pin.sym} 70 330 0 0 {name=l18 lab=bias_gm}
N 990 260 1060 260 {}
C {sg13g2_pr/cap_cmim.sym} 960 260 1 1 {name=C2 w=10e-6 l=10e-6 model=cap_cmim spiceprefix=X m=1}
N 930 260 770 260 {}
N 770 260 670 260 {}
C {devices/lab_wire.sym} 720 260 0 0 {name=l19 lab=gm_n}
C {sg13g2_pr/rppd.sym} 800 330 1 0 {name=R2 w=0.5e-6 l=5.77e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N 770 330 770 260 {}
C {devices/lab_pin.sym} 830 330 0 1 {name=l20 lab=bias_gm}
T {two single-emitter devices per side, 1.1 ma:} -120 140 0 0 0.2 0.2 {}
T {each draws its own area mismatch,} -120 160 0 0 0.2 0.2 {}
T {so the tank detunes 0.7x as much} -120 180 0 0 0.2 0.2 {}
T {if coupling, 0.15 pf} -195 222 0 0 0.2 0.2 {}
T {3 kohm base feed} 20 285 0 0 0.2 0.2 {}
N 270 290 270 340 {}
C {devices/lab_wire.sym} 270 315 0 0 {name=l21 lab=emit_p}
C {sg13g2_pr/rppd.sym} 300 340 3 1 {name=R3 w=20e-6 l=1.83e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N 330 340 450 340 {}
N 450 340 570 340 {}
C {devices/lab_wire.sym} 410 340 0 0 {name=l22 lab=tail}
C {sg13g2_pr/rppd.sym} 600 340 1 0 {name=R4 w=20e-6 l=1.83e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N 630 340 630 290 {}
C {devices/lab_wire.sym} 630 315 0 0 {name=l23 lab=emit_n}
T {30 ohm degeneration, wide for matching, linear at ff} 300 296 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 430 500 0 0 {name=M2 w=880u l=1u ng=88 m=1 as=422.4p ad=422.4p ps=1760.96u pd=1760.96u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 450 340 450 470 {}
N 450 530 450 600 {}
N 450 500 540 500 {}
N 540 500 540 600 {}
C {devices/lab_pin.sym} 410 500 0 0 {name=l24 lab=ibias}
T {tail, 5.5 diodes,
1-um gates for
0.5% i/q match} 462 388 0 0 0.2 0.2 {}
N 1400 380 1620 380 {}
N 1620 380 1800 380 {}
N 1800 380 1860 380 {}
N 1860 380 1980 380 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -320 0 0 {name=M6 w=40u l=0.45u ng=4 m=1 as=19.2p ad=19.2p ps=80.96u pd=80.96u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1460 -350 1460 -420 {}
N 1460 -320 1550 -320 {}
N 1550 -320 1550 -420 {}
N 1420 -320 1420 -260 {}
N 1420 -260 1460 -260 {}
N 1460 -290 1460 -260 {}
N 1460 -260 1460 430 {}
C {devices/lab_wire.sym} 1460 -120 0 0 {name=l25 lab=gate_p}
N 1460 -260 1620 -260 {}
N 1620 -260 1620 -320 {}
N 1620 -320 1640 -320 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 460 0 0 {name=M4 w=40u l=1u ng=4 m=1 as=19.2p ad=19.2p ps=80.96u pd=80.96u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1460 490 1460 600 {}
N 1460 460 1550 460 {}
N 1550 460 1550 600 {}
N 1420 460 1400 460 {}
N 1400 460 1400 380 {}
T {pmos mirror diode} 1260 -330 0 0 0.2 0.2 {}
T {pmos mirror feed} 1290 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 -320 0 0 {name=M7 w=40u l=0.45u ng=4 m=1 as=19.2p ad=19.2p ps=80.96u pd=80.96u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1680 -350 1680 -420 {}
N 1680 -320 1770 -320 {}
N 1770 -320 1770 -420 {}
N 1680 -290 1680 -200 {}
N 1680 -200 1680 -180 {}
N 1680 -180 1680 -150 {}
C {sg13g2_pr/npn13G2.sym} 1660 -120 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
N 1640 -120 1640 -180 {}
N 1640 -180 1680 -180 {}
C {devices/lab_pin.sym} 1680 -120 0 1 {name=l26 lab=vee}
C {sg13g2_pr/rppd.sym} 1680 -30 0 1 {name=R10 w=1e-6 l=1.0e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N 1680 -90 1680 -60 {}
C {devices/lab_wire.sym} 1680 -75 0 0 {name=l27 lab=step}
N 1680 0 1680 40 {}
N 1680 40 1680 60 {}
N 1680 60 1680 80 {}
C {sg13g2_pr/npn13G2.sym} 1660 110 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
N 1640 110 1640 60 {}
N 1640 60 1680 60 {}
C {devices/lab_pin.sym} 1680 110 0 1 {name=l28 lab=vee}
C {sg13g2_pr/rppd.sym} 1680 200 0 0 {name=R9 w=0.5e-6 l=4.4e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N 1680 140 1680 170 {}
C {devices/lab_wire.sym} 1680 155 0 0 {name=l29 lab=replica_e}
N 1680 230 1680 430 {}
C {devices/lab_wire.sym} 1680 300 0 0 {name=l30 lab=replica_foot}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 460 0 0 {name=M5 w=120u l=1u ng=12 m=1 as=57.6p ad=57.6p ps=240.96u pd=240.96u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1680 490 1680 600 {}
N 1680 460 1770 460 {}
N 1770 460 1770 600 {}
N 1640 460 1620 460 {}
N 1620 460 1620 380 {}
T {line source, 0.1 ma} 1692 -262 0 0 0.2 0.2 {}
T {one vbe from the gm line to the quad line, clamps the step on edges} 1770 -150 0 0 0.2 0.2 {}
T {40 mv added to the step} 1700 -20 0 0 0.2 0.2 {}
T {gm vbe replica, sets the gm line} 1770 100 0 0 0.2 0.2 {}
T {holds the tail near 0.2 v} 1810 185 0 0 0.2 0.2 {}
T {line sink, three times the line current, follows the tail gate} 1700 326 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 460 0 0 {name=M1 w=160u l=1u ng=16 m=1 as=76.8p ad=76.8p ps=320.96u pd=320.96u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1860 490 1860 600 {}
N 1860 460 1950 460 {}
N 1950 460 1950 600 {}
N 1820 460 1800 460 {}
N 1800 460 1800 380 {}
N 1860 430 1860 380 {}
T {bias diode, 0.44 ma, so the 5-pf gate line charges in a few ns;
in parallel with the other if mixer} 1970 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1880 -390 2 1 {name=C7 w=26e-6 l=26e-6 model=cap_cmim spiceprefix=X m=1}
N 1880 -360 1880 -200 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 -320 0 0 {name=M17 w=8u l=0.45u ng=1 m=1 as=3.84p ad=3.84p ps=16.96u pd=16.96u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2080 -350 2080 -420 {}
N 2080 -320 2170 -320 {}
N 2170 -320 2170 -420 {}
N 2010 -320 2040 -320 {}
N 2080 -290 2080 -200 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -320 0 0 {name=M8 w=2u l=0.45u ng=1 m=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2320 -350 2320 -420 {}
N 2320 -320 2410 -320 {}
N 2410 -320 2410 -420 {}
C {devices/lab_pin.sym} 2280 -320 0 0 {name=l31 lab=enable}
N 2320 -290 2320 -200 {}
N 1680 -200 1880 -200 {}
N 1880 -200 2080 -200 {}
N 2080 -200 2320 -200 {}
C {devices/lab_wire.sym} 1740 -200 0 0 {name=l32 lab=bias_quad}
C {sg13g2_pr/cap_cmim.sym} 2510 -390 2 1 {name=C14 w=18e-6 l=18e-6 model=cap_cmim spiceprefix=X m=1}
N 2510 -360 2510 40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2690 -320 0 0 {name=M18 w=2u l=0.45u ng=1 m=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2710 -350 2710 -420 {}
N 2710 -320 2800 -320 {}
N 2800 -320 2800 -420 {}
C {devices/lab_pin.sym} 2670 -320 0 0 {name=l33 lab=en}
N 2710 -290 2710 40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2930 -320 0 0 {name=M16 w=2u l=0.45u ng=1 m=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2950 -350 2950 -420 {}
N 2950 -320 3040 -320 {}
N 3040 -320 3040 -420 {}
C {devices/lab_pin.sym} 2910 -320 0 0 {name=l34 lab=enable}
N 2950 -290 2950 40 {}
N 1680 40 2510 40 {}
N 2510 40 2710 40 {}
N 2710 40 2950 40 {}
C {devices/lab_wire.sym} 1740 40 0 0 {name=l35 lab=bias_gm}
T {quad line bypass, 1 pf} 1892 -262 0 0 0.2 0.2 {}
T {quad line pull-up while en is low,
so the lines rise before
the tail current falls} 2092 -262 0 0 0.2 0.2 {}
T {quad line pull-up
when the bias is gone} 2332 -262 0 0 0.2 0.2 {}
T {gm line bypass, 0.5 pf} 2522 -262 0 0 0.2 0.2 {}
T {gm line pull-up while en is low} 2722 -262 0 0 0.2 0.2 {}
T {gm line pull-up
when the bias is gone} 2962 -262 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3190 -320 0 0 {name=M9 w=35u l=0.45u ng=4 m=1 as=16.8p ad=16.8p ps=70.96u pd=70.96u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3210 -350 3210 -420 {}
N 3210 -320 3300 -320 {}
N 3300 -320 3300 -420 {}
C {devices/lab_pin.sym} 3170 -320 0 0 {name=l36 lab=gate_p}
N 3210 -290 3210 80 {}
N 3210 80 3210 430 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3190 460 0 0 {name=M10 w=0.3u l=1.5u ng=1 m=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3210 490 3210 600 {}
N 3210 460 3300 460 {}
N 3300 460 3300 600 {}
C {devices/lab_pin.sym} 3170 460 0 0 {name=l37 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 3460 460 0 1 {name=M11 w=0.3u l=1u ng=1 m=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3440 490 3440 600 {}
N 3440 460 3350 460 {}
N 3350 460 3350 600 {}
N 3440 430 3440 80 {}
N 3210 80 3440 80 {}
N 3440 80 3640 80 {}
C {devices/lab_wire.sym} 3290 80 0 0 {name=l38 lab=enable}
N 3480 460 3500 460 {}
N 3500 460 3500 300 {}
N 3500 300 3700 300 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3680 -320 0 0 {name=M12 w=2u l=0.45u ng=1 m=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3700 -350 3700 -420 {}
N 3700 -320 3790 -320 {}
N 3790 -320 3790 -420 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3680 460 0 0 {name=M13 w=1u l=0.45u ng=1 m=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3700 490 3700 600 {}
N 3700 460 3790 460 {}
N 3790 460 3790 600 {}
N 3660 -320 3640 -320 {}
N 3640 -320 3640 80 {}
N 3640 80 3640 460 {}
N 3640 460 3660 460 {}
N 3700 -290 3700 300 {}
N 3700 300 3700 430 {}
C {devices/lab_wire.sym} 3700 200 0 0 {name=l39 lab=disable}
T {bias present detector} 3222 -262 0 0 0.2 0.2 {}
T {detector pull-down} 3222 396 0 0 0.2 0.2 {}
T {detector hysteresis} 3515 400 0 0 0.2 0.2 {}
N 190 -420 710 -420 {}
N 710 -420 1460 -420 {}
N 1460 -420 1550 -420 {}
N 1550 -420 1680 -420 {}
N 1680 -420 1770 -420 {}
N 1770 -420 1880 -420 {}
N 1880 -420 2080 -420 {}
N 2080 -420 2170 -420 {}
N 2170 -420 2320 -420 {}
N 2320 -420 2410 -420 {}
N 2410 -420 2510 -420 {}
N 2510 -420 2710 -420 {}
N 2710 -420 2800 -420 {}
N 2800 -420 2950 -420 {}
N 2950 -420 3040 -420 {}
N 3040 -420 3210 -420 {}
N 3210 -420 3300 -420 {}
N 3300 -420 3700 -420 {}
N 3700 -420 3790 -420 {}
N 3790 -420 3850 -420 {}
N 450 600 540 600 {}
N 540 600 1460 600 {}
N 1460 600 1550 600 {}
N 1550 600 1680 600 {}
N 1680 600 1770 600 {}
N 1770 600 1860 600 {}
N 1860 600 1950 600 {}
N 1950 600 3210 600 {}
N 3210 600 3300 600 {}
N 3300 600 3350 600 {}
N 3350 600 3440 600 {}
N 3440 600 3700 600 {}
N 3700 600 3790 600 {}
N 3790 600 3850 600 {}
