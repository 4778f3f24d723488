v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1440 -120 0 1 {name=p0 lab=en}
C {devices/iopin.sym} 1140 -320 0 0 {name=p1 lab=ib_lna}
C {devices/iopin.sym} 1560 -320 0 0 {name=p2 lab=ib_spl}
C {devices/iopin.sym} 1700 -320 0 0 {name=p3 lab=ib_rfi}
C {devices/iopin.sym} 1840 -320 0 0 {name=p4 lab=ib_rfq}
C {devices/iopin.sym} 1280 -320 0 0 {name=p5 lab=ib_ifi}
C {devices/iopin.sym} 1420 -320 0 0 {name=p6 lab=ib_ifq}
C {devices/iopin.sym} 1980 -320 0 0 {name=p7 lab=ib_lo}
C {devices/iopin.sym} -1440 -500 0 1 {name=p8 lab=vcc}
C {devices/iopin.sym} -1440 260 0 1 {name=p9 lab=vee}
C {sg13g2_pr/npn13G2.sym} 260 40 0 1 {name=Q1 Nx=1 model=npn13G2 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} -20 40 0 0 {name=Q2 Nx=8 model=npn13G2 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 -80 0 1 {name=R1 w=2u l=7.55u model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -200 0 0 {name=M1 w=40u l=0.5u m=1 as=19.2p ad=19.2p ps=80.96u pd=80.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 -200 0 1 {name=M2 w=40u l=0.5u m=1 as=19.2p ad=19.2p ps=80.96u pd=80.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -420 0 0 {name=M3 w=13u l=0.5u m=1 as=6.24p ad=6.24p ps=26.96u pd=26.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -420 0 1 {name=M4 w=13u l=0.5u m=1 as=6.24p ad=6.24p ps=26.96u pd=26.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -120 0 0 {name=M5 w=24u l=0.5u m=1 as=11.52p ad=11.52p ps=48.96u pd=48.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -120 0 0 {name=M6 w=35u l=0.5u m=1 as=16.8p ad=16.8p ps=70.96u pd=70.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/rppd.sym} 740 -30 0 0 {name=R2 w=2u l=35.25u model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -420 0 0 {name=M7 w=12.5u l=0.5u m=2 as=6p ad=6p ps=25.96u pd=25.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -420 0 0 {name=M10 w=12.5u l=0.5u m=1 as=6p ad=6p ps=25.96u pd=25.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -420 0 0 {name=M14 w=13.75u l=0.5u m=4 as=6.6p ad=6.6p ps=28.46u pd=28.46u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -420 0 0 {name=M15 w=13.75u l=0.5u m=4 as=6.6p ad=6.6p ps=28.46u pd=28.46u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 -420 0 0 {name=M11 w=6.5u l=0.5u m=4 as=3.12p ad=3.12p ps=13.96u pd=13.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -420 0 0 {name=M12 w=6.5u l=0.5u m=3 as=3.12p ad=3.12p ps=13.96u pd=13.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 -420 0 0 {name=M13 w=6.5u l=0.5u m=3 as=3.12p ad=3.12p ps=13.96u pd=13.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -420 0 0 {name=M16 w=6.5u l=0.5u m=3 as=3.12p ad=3.12p ps=13.96u pd=13.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -420 0 1 {name=M20 w=13u l=0.5u m=1 as=6.24p ad=6.24p ps=26.96u pd=26.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -460 -230 0 0 {name=M21 w=0.5u l=14u m=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -320 0 1 {name=M22 w=4u l=0.45u m=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -1260 -420 0 0 {name=M30 w=2u l=0.45u m=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -1260 160 0 0 {name=M31 w=1u l=0.45u m=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -1060 -420 0 0 {name=M32 w=2u l=0.45u m=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -1060 160 0 0 {name=M33 w=1u l=0.45u m=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -260 -420 0 0 {name=M34 w=2u l=0.45u m=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -420 0 0 {name=M35 w=8u l=0.45u m=1 as=3.84p ad=3.84p ps=16.96u pd=16.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -740 -420 0 0 {name=M36 w=10u l=0.45u m=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -740 160 0 0 {name=M37 w=2u l=0.45u m=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {devices/parax_cap.sym} 930 -250 0 0 {name=C1 value=10f gnd=vee m=1}
C {devices/parax_cap.sym} -580 -270 0 0 {name=C2 value=3f gnd=vee m=1}
C {devices/parax_cap.sym} -160 -320 0 0 {name=C3 value=3f gnd=vee m=1}
C {devices/lab_wire.sym} 140 -420 0 1 {name=l1 lab=pgate}
C {devices/lab_pin.sym} -40 -155 0 0 {name=l2 lab=vee}
C {devices/lab_pin.sym} 280 -155 0 1 {name=l3 lab=vee}
C {devices/lab_wire.sym} 0 -120 1 0 {name=l4 lab=ptat}
C {devices/lab_pin.sym} 600 -75 0 1 {name=l5 lab=vee}
C {devices/lab_pin.sym} 780 -75 0 1 {name=l6 lab=vee}
C {devices/lab_pin.sym} 940 -360 0 0 {name=l7 lab=enable}
C {devices/lab_pin.sym} 1500 -280 0 0 {name=l20 lab=pgate}
C {devices/lab_pin.sym} -300 -360 0 0 {name=l8 lab=enable}
C {devices/lab_pin.sym} -440 -170 3 0 {name=l9 lab=vee}
C {devices/lab_pin.sym} -500 -230 0 0 {name=l10 lab=vcc}
C {devices/lab_pin.sym} -760 -365 0 0 {name=l11 lab=vcc}
C {devices/lab_wire.sym} -1170 60 0 1 {name=l12 lab=disable}
C {devices/lab_wire.sym} -1040 -200 1 0 {name=l13 lab=enable}
N 0 -500 0 -460 {}
N 0 -460 0 -450 {}
N 240 -500 240 -460 {}
N 240 -460 240 -450 {}
N 0 -420 -10 -420 {}
N -10 -420 -10 -460 {}
N -10 -460 0 -460 {}
N 240 -420 250 -420 {}
N 250 -420 250 -460 {}
N 250 -460 240 -460 {}
N 40 -420 60 -420 {}
N 60 -420 140 -420 {}
N 140 -420 200 -420 {}
N 0 -390 0 -360 {}
N 0 -360 0 -330 {}
N 0 -330 0 -230 {}
N 0 -360 60 -360 {}
N 60 -360 60 -420 {}
N 40 -200 180 -200 {}
N 180 -200 200 -200 {}
N 240 -390 240 -280 {}
N 240 -280 240 -250 {}
N 240 -250 240 -230 {}
N 240 -250 180 -250 {}
N 180 -250 180 -200 {}
N 0 -200 -10 -200 {}
N -10 -200 -10 -155 {}
N -10 -155 -40 -155 {}
N 240 -200 250 -200 {}
N 250 -200 250 -155 {}
N 250 -155 280 -155 {}
N 0 -170 0 -120 {}
N 0 -120 0 -110 {}
N 0 -50 0 -20 {}
N 0 -20 0 10 {}
N 0 -20 -60 -20 {}
N -60 -20 -60 40 {}
N -60 40 -40 40 {}
N 240 -170 240 -60 {}
N 240 -60 240 -20 {}
N 240 -20 240 10 {}
N 240 -20 300 -20 {}
N 300 -20 300 40 {}
N 300 40 280 40 {}
N 0 70 0 260 {}
N 240 70 240 260 {}
N 0 40 60 40 {}
N 60 40 60 260 {}
N 240 40 180 40 {}
N 180 40 180 260 {}
N -720 -280 -580 -280 {}
N -580 -280 240 -280 {}
N 240 -280 500 -280 {}
N 500 -280 500 -120 {}
N 500 -120 520 -120 {}
N 500 -280 680 -280 {}
N 680 -280 680 -120 {}
N 680 -120 700 -120 {}
N 560 -120 570 -120 {}
N 570 -120 570 -75 {}
N 570 -75 600 -75 {}
N 740 -120 750 -120 {}
N 750 -120 750 -75 {}
N 750 -75 780 -75 {}
N 560 -90 560 -60 {}
N 560 -60 240 -60 {}
N 560 -150 560 -200 {}
N 560 -200 740 -200 {}
N 740 -150 740 -200 {}
N 740 -200 740 -260 {}
N 740 -90 740 -60 {}
N 740 0 740 260 {}
N 860 -500 860 -460 {}
N 860 -460 860 -450 {}
N 860 -420 870 -420 {}
N 870 -420 870 -460 {}
N 870 -460 860 -460 {}
N 820 -420 800 -420 {}
N 800 -420 800 -260 {}
N 860 -390 860 -260 {}
N 1000 -500 1000 -460 {}
N 1000 -460 1000 -450 {}
N 1000 -420 1010 -420 {}
N 1010 -420 1010 -460 {}
N 1010 -460 1000 -460 {}
N 960 -420 940 -420 {}
N 940 -420 940 -360 {}
N 1000 -390 1000 -260 {}
N 1140 -500 1140 -460 {}
N 1140 -460 1140 -450 {}
N 1140 -420 1150 -420 {}
N 1150 -420 1150 -460 {}
N 1150 -460 1140 -460 {}
N 1100 -420 1080 -420 {}
N 1080 -420 1080 -260 {}
N 1140 -390 1140 -320 {}
N 1280 -500 1280 -460 {}
N 1280 -460 1280 -450 {}
N 1280 -420 1290 -420 {}
N 1290 -420 1290 -460 {}
N 1290 -460 1280 -460 {}
N 1240 -420 1220 -420 {}
N 1220 -420 1220 -260 {}
N 1280 -390 1280 -320 {}
N 1420 -500 1420 -460 {}
N 1420 -460 1420 -450 {}
N 1420 -420 1430 -420 {}
N 1430 -420 1430 -460 {}
N 1430 -460 1420 -460 {}
N 1380 -420 1360 -420 {}
N 1360 -420 1360 -260 {}
N 1420 -390 1420 -320 {}
N 1560 -500 1560 -460 {}
N 1560 -460 1560 -450 {}
N 1560 -420 1570 -420 {}
N 1570 -420 1570 -460 {}
N 1570 -460 1560 -460 {}
N 1520 -420 1500 -420 {}
N 1500 -420 1500 -280 {}
N 1560 -390 1560 -320 {}
N 1700 -500 1700 -460 {}
N 1700 -460 1700 -450 {}
N 1700 -420 1710 -420 {}
N 1710 -420 1710 -460 {}
N 1710 -460 1700 -460 {}
N 1660 -420 1640 -420 {}
N 1640 -420 1640 -280 {}
N 1700 -390 1700 -320 {}
N 1840 -500 1840 -460 {}
N 1840 -460 1840 -450 {}
N 1840 -420 1850 -420 {}
N 1850 -420 1850 -460 {}
N 1850 -460 1840 -460 {}
N 1800 -420 1780 -420 {}
N 1780 -420 1780 -280 {}
N 1500 -280 1640 -280 {}
N 1640 -280 1780 -280 {}
N 1780 -280 1920 -280 {}
N 1840 -390 1840 -320 {}
N 1980 -500 1980 -460 {}
N 1980 -460 1980 -450 {}
N 1980 -420 1990 -420 {}
N 1990 -420 1990 -460 {}
N 1990 -460 1980 -460 {}
N 1940 -420 1920 -420 {}
N 1920 -420 1920 -280 {}
N 1980 -390 1980 -320 {}
N 740 -260 800 -260 {}
N 800 -260 860 -260 {}
N 860 -260 930 -260 {}
N 930 -260 1000 -260 {}
N 1000 -260 1080 -260 {}
N 1080 -260 1220 -260 {}
N 1220 -260 1360 -260 {}
N -240 -500 -240 -460 {}
N -240 -460 -240 -450 {}
N -240 -420 -230 -420 {}
N -230 -420 -230 -460 {}
N -230 -460 -240 -460 {}
N -240 -390 -240 -330 {}
N -280 -420 -300 -420 {}
N -300 -420 -300 -360 {}
N 0 -330 -160 -330 {}
N -160 -330 -240 -330 {}
N -240 -330 -380 -330 {}
N -380 -330 -380 -420 {}
N -380 -420 -400 -420 {}
N -440 -500 -440 -460 {}
N -440 -460 -440 -450 {}
N -440 -420 -450 -420 {}
N -450 -420 -450 -460 {}
N -450 -460 -440 -460 {}
N -440 -390 -440 -320 {}
N -440 -320 -440 -260 {}
N -440 -230 -430 -230 {}
N -430 -230 -430 -190 {}
N -430 -190 -440 -190 {}
N -440 -200 -440 -190 {}
N -440 -190 -440 -170 {}
N -480 -230 -500 -230 {}
N -720 -500 -720 -460 {}
N -720 -460 -720 -450 {}
N -720 -420 -710 -420 {}
N -710 -420 -710 -460 {}
N -710 -460 -720 -460 {}
N -720 -390 -720 -350 {}
N -440 -320 -680 -320 {}
N -720 -290 -720 -280 {}
N -720 -320 -730 -320 {}
N -730 -320 -730 -365 {}
N -730 -365 -760 -365 {}
N -720 -280 -720 130 {}
N -720 190 -720 200 {}
N -720 200 -720 260 {}
N -720 160 -710 160 {}
N -710 160 -710 200 {}
N -710 200 -720 200 {}
N -760 -420 -840 -420 {}
N -840 -420 -840 60 {}
N -840 60 -840 160 {}
N -840 160 -760 160 {}
N -1240 -500 -1240 -460 {}
N -1240 -460 -1240 -450 {}
N -1240 190 -1240 200 {}
N -1240 200 -1240 260 {}
N -1240 -420 -1230 -420 {}
N -1230 -420 -1230 -460 {}
N -1230 -460 -1240 -460 {}
N -1240 160 -1230 160 {}
N -1230 160 -1230 200 {}
N -1230 200 -1240 200 {}
N -1280 -420 -1300 -420 {}
N -1300 -420 -1300 -120 {}
N -1300 -120 -1300 160 {}
N -1300 160 -1280 160 {}
N -1240 -390 -1240 60 {}
N -1240 60 -1240 130 {}
N -1040 -500 -1040 -460 {}
N -1040 -460 -1040 -450 {}
N -1040 190 -1040 200 {}
N -1040 200 -1040 260 {}
N -1040 -420 -1030 -420 {}
N -1030 -420 -1030 -460 {}
N -1030 -460 -1040 -460 {}
N -1040 160 -1030 160 {}
N -1030 160 -1030 200 {}
N -1030 200 -1040 200 {}
N -1080 -420 -1100 -420 {}
N -1100 -420 -1100 60 {}
N -1100 60 -1100 160 {}
N -1100 160 -1080 160 {}
N -1040 -390 -1040 -200 {}
N -1040 -200 -1040 130 {}
N -1440 -120 -1300 -120 {}
N -1240 60 -1170 60 {}
N -1170 60 -1100 60 {}
N -1100 60 -840 60 {}
N -1440 -500 -1240 -500 {}
N -1240 -500 -1040 -500 {}
N -1040 -500 -720 -500 {}
N -720 -500 -440 -500 {}
N -440 -500 -240 -500 {}
N -240 -500 0 -500 {}
N 0 -500 240 -500 {}
N 240 -500 860 -500 {}
N 860 -500 1000 -500 {}
N 1000 -500 1140 -500 {}
N 1140 -500 1280 -500 {}
N 1280 -500 1420 -500 {}
N 1420 -500 1560 -500 {}
N 1560 -500 1700 -500 {}
N 1700 -500 1840 -500 {}
N 1840 -500 1980 -500 {}
N -1440 260 -1240 260 {}
N -1240 260 -1040 260 {}
N -1040 260 -720 260 {}
N -720 260 0 260 {}
N 0 260 60 260 {}
N 60 260 180 260 {}
N 180 260 240 260 {}
N 240 260 740 260 {}
T {unit emitter} 250 80 0 0 0.2 0.2 {}
T {8 emitters} -90 80 0 0 0.2 0.2 {}
T {delta-vbe across it} -240 -90 0 0 0.2 0.2 {}
T {64 ua, near weak inversion} 330 -215 0 0 0.2 0.2 {}
T {ptat share, also runs through q1} 520 -45 0 0 0.2 0.2 {}
T {3x the density of m1, keeps the gate line light} 830 -135 0 0 0.2 0.2 {}
T {vbe/r share, trimmed for a flat output} 860 -30 0 0 0.2 0.2 {}
T {200 ua, twice an output} 870 -485 0 0 0.2 0.2 {}
T {runs to the three flat outputs} 880 -225 0 0 0.2 0.2 {}
T {100 ua flat, the lna input also sets its cascode base drop} 1080 -240 0 0 0.2 0.2 {}
T {435 ua flat per if mixer, 1.1x for linearity (1.2x: vbc 0.34 v at ffmos_cold_low)} 1080 -215 0 0 0.2 0.2 {}
T {the if tail sets the load drop under its quad} 1080 -190 0 0 0.2 0.2 {}
T {ptat from the core gate line, 6.5-um fingers, half of m4} 1500 -240 0 0 0.2 0.2 {}
T {splitter 133 ua at 27 c (4 fingers), rf mixers and lo 100 ua (3 fingers)} 1500 -215 0 0 0.2 0.2 {}
T {gm then holds over temperature; the lo swing follows vt} 1500 -190 0 0 0.2 0.2 {}
T {off state} -225 -485 0 0 0.2 0.2 {}
T {senses the core} -430 -315 0 0 0.2 0.2 {}
T {6 ua, releases near a tenth of the core current} -425 -165 0 0 0.2 0.2 {}
T {injects about 0.4 ma} -710 -250 0 0 0.2 0.2 {}
T {start-up armed while off, fires as en rises} -710 -485 0 0 0.2 0.2 {}
