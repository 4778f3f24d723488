v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=inp}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=inn}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=ip}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=in}
C {devices/iopin.sym} -200 80 0 0 {name=p4 lab=qp}
C {devices/iopin.sym} -200 100 0 0 {name=p5 lab=qn}
C {devices/iopin.sym} -200 120 0 0 {name=p6 lab=vee}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R10 w=8e-6 l=1.89e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=p7 lab=inp}
C {devices/lab_pin.sym} 0 30 0 0 {name=p8 lab=m0}
T {70 ohm, 8 um wide against length mismatch} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R11 w=8e-6 l=1.89e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=p9 lab=inp}
C {devices/lab_pin.sym} 300 30 0 0 {name=p10 lab=m1}
T {70 ohm, 8 um wide against length mismatch} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R12 w=8e-6 l=1.89e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=p11 lab=inn}
C {devices/lab_pin.sym} 600 30 0 0 {name=p12 lab=m2}
T {70 ohm, 8 um wide against length mismatch} 560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R13 w=8e-6 l=1.89e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=p13 lab=inn}
C {devices/lab_pin.sym} 900 30 0 0 {name=p14 lab=m3}
T {70 ohm, 8 um wide against length mismatch} 860 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C10 w=5.45e-6 l=5.45e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=p15 lab=inn}
C {devices/lab_pin.sym} 1200 30 0 0 {name=p16 lab=m0}
T {45 fF, stage 1 pole 50 GHz, impedance low against the gm input} 1160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C11 w=5.45e-6 l=5.45e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=p17 lab=inp}
C {devices/lab_pin.sym} 1500 30 0 0 {name=p18 lab=m1}
T {45 fF, stage 1 pole 50 GHz, impedance low against the gm input} 1460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C12 w=5.45e-6 l=5.45e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=p19 lab=inp}
C {devices/lab_pin.sym} 1800 30 0 0 {name=p20 lab=m2}
T {45 fF, stage 1 pole 50 GHz, impedance low against the gm input} 1760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=C13 w=5.45e-6 l=5.45e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=p21 lab=inn}
C {devices/lab_pin.sym} 2100 30 0 0 {name=p22 lab=m3}
T {45 fF, stage 1 pole 50 GHz, impedance low against the gm input} 2060 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=R20 w=8e-6 l=2.96e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 220 0 0 {name=p23 lab=m0}
C {devices/lab_pin.sym} 0 280 0 0 {name=p24 lab=ip}
T {105 ohm, 1.5 times stage 1} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 250 0 0 {name=R21 w=8e-6 l=2.96e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 220 0 0 {name=p25 lab=m1}
C {devices/lab_pin.sym} 300 280 0 0 {name=p26 lab=qn}
T {105 ohm, 1.5 times stage 1} 260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 250 0 0 {name=R22 w=8e-6 l=2.96e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 220 0 0 {name=p27 lab=m2}
C {devices/lab_pin.sym} 600 280 0 0 {name=p28 lab=in}
T {105 ohm, 1.5 times stage 1} 560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 250 0 0 {name=R23 w=8e-6 l=2.96e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 220 0 0 {name=p29 lab=m3}
C {devices/lab_pin.sym} 900 280 0 0 {name=p30 lab=qp}
T {105 ohm, 1.5 times stage 1} 860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 250 0 0 {name=C20 w=3.69e-6 l=3.69e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 1200 220 0 0 {name=p31 lab=m3}
C {devices/lab_pin.sym} 1200 280 0 0 {name=p32 lab=ip}
T {21 fF, stage 2 pole 72 GHz} 1160 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 250 0 0 {name=C21 w=3.69e-6 l=3.69e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 1500 220 0 0 {name=p33 lab=m0}
C {devices/lab_pin.sym} 1500 280 0 0 {name=p34 lab=qn}
T {21 fF, stage 2 pole 72 GHz} 1460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 250 0 0 {name=C22 w=3.69e-6 l=3.69e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 1800 220 0 0 {name=p35 lab=m1}
C {devices/lab_pin.sym} 1800 280 0 0 {name=p36 lab=in}
T {21 fF, stage 2 pole 72 GHz} 1760 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 250 0 0 {name=C23 w=3.69e-6 l=3.69e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 2100 220 0 0 {name=p37 lab=m2}
C {devices/lab_pin.sym} 2100 280 0 0 {name=p38 lab=qp}
T {21 fF, stage 2 pole 72 GHz} 2060 310 0 0 0.2 0.2 {}
