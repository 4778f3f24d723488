v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 1 {name=p0 lab=inp}
N -200 0 -160 0 {}
C {devices/iopin.sym} -200 400 0 1 {name=p1 lab=inn}
N -200 400 -160 400 {}
N -160 0 -160 200 {}
N -160 400 -160 600 {}
N -160 0 -60 0 {}
N -60 0 -30 0 {}
C {sg13g2_pr/rppd.sym} 0 0 3 0 {name=R10 w=8e-6 l=1.89e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N 30 0 100 0 {}
C {devices/lab_wire.sym} 60 0 0 0 {name=l2 lab=m0}
N 100 0 340 0 {}
N 340 0 370 0 {}
C {sg13g2_pr/cap_cmim.sym} 100 -60 0 0 {name=C10 w=5.45e-6 l=5.45e-6 model=cap_cmim spiceprefix=X m=1}
N 100 -30 100 0 {}
C {devices/lab_pin.sym} 100 -90 1 0 {name=l3 lab=inn}
C {sg13g2_pr/rppd.sym} 400 0 3 0 {name=R20 w=8e-6 l=2.96e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N 430 0 500 0 {}
N 500 0 640 0 {}
C {sg13g2_pr/cap_cmim.sym} 500 -60 0 0 {name=C20 w=3.69e-6 l=3.69e-6 model=cap_cmim spiceprefix=X m=1}
N 500 -30 500 0 {}
C {devices/lab_pin.sym} 500 -90 1 0 {name=l4 lab=m3}
N -160 200 -60 200 {}
N -60 200 -30 200 {}
C {sg13g2_pr/rppd.sym} 0 200 3 0 {name=R11 w=8e-6 l=1.89e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N 30 200 100 200 {}
C {devices/lab_wire.sym} 60 200 0 0 {name=l5 lab=m1}
N 100 200 340 200 {}
N 340 200 370 200 {}
C {sg13g2_pr/cap_cmim.sym} 100 140 0 0 {name=C11 w=5.45e-6 l=5.45e-6 model=cap_cmim spiceprefix=X m=1}
N 100 170 100 200 {}
N 100 110 -60 110 {}
N -60 110 -60 0 {}
C {sg13g2_pr/rppd.sym} 400 200 3 0 {name=R21 w=8e-6 l=2.96e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N 430 200 500 200 {}
N 500 200 640 200 {}
C {sg13g2_pr/cap_cmim.sym} 500 140 0 0 {name=C21 w=3.69e-6 l=3.69e-6 model=cap_cmim spiceprefix=X m=1}
N 500 170 500 200 {}
N 500 110 340 110 {}
N 340 110 340 0 {}
N -160 400 -60 400 {}
N -60 400 -30 400 {}
C {sg13g2_pr/rppd.sym} 0 400 3 0 {name=R12 w=8e-6 l=1.89e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N 30 400 100 400 {}
C {devices/lab_wire.sym} 60 400 0 0 {name=l6 lab=m2}
N 100 400 340 400 {}
N 340 400 370 400 {}
C {sg13g2_pr/cap_cmim.sym} 100 340 0 0 {name=C12 w=5.45e-6 l=5.45e-6 model=cap_cmim spiceprefix=X m=1}
N 100 370 100 400 {}
N 100 310 -60 310 {}
N -60 310 -60 200 {}
C {sg13g2_pr/rppd.sym} 400 400 3 0 {name=R22 w=8e-6 l=2.96e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N 430 400 500 400 {}
N 500 400 640 400 {}
C {sg13g2_pr/cap_cmim.sym} 500 340 0 0 {name=C22 w=3.69e-6 l=3.69e-6 model=cap_cmim spiceprefix=X m=1}
N 500 370 500 400 {}
N 500 310 340 310 {}
N 340 310 340 200 {}
N -160 600 -30 600 {}
C {sg13g2_pr/rppd.sym} 0 600 3 0 {name=R13 w=8e-6 l=1.89e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N 30 600 100 600 {}
N 100 600 340 600 {}
N 340 600 370 600 {}
C {sg13g2_pr/cap_cmim.sym} 100 540 0 0 {name=C13 w=5.45e-6 l=5.45e-6 model=cap_cmim spiceprefix=X m=1}
N 100 570 100 600 {}
N 100 510 -60 510 {}
N -60 510 -60 400 {}
C {sg13g2_pr/rppd.sym} 400 600 3 0 {name=R23 w=8e-6 l=2.96e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N 430 600 500 600 {}
N 500 600 640 600 {}
C {sg13g2_pr/cap_cmim.sym} 500 540 0 0 {name=C23 w=3.69e-6 l=3.69e-6 model=cap_cmim spiceprefix=X m=1}
N 500 570 500 600 {}
N 500 510 340 510 {}
N 340 510 340 400 {}
C {devices/lab_pin.sym} 370 600 0 1 {name=l7 lab=m3}
C {devices/iopin.sym} 640 0 0 0 {name=p8 lab=ip}
C {devices/iopin.sym} 640 400 0 0 {name=p9 lab=in}
C {devices/iopin.sym} 640 600 0 0 {name=p10 lab=qp}
C {devices/iopin.sym} 640 200 0 0 {name=p11 lab=qn}
C {devices/iopin.sym} -200 760 0 1 {name=p12 lab=vee}
T {stage 1, poles near 50 GHz} -40 -180 0 0 0.2 0.2 {}
T {70 ohm, 8 um wide against length mismatch} -40 30 0 0 0.2 0.2 {}
T {45 fF, impedance low against the gm input} 120 -80 0 0 0.2 0.2 {}
T {stage 2, poles near 72 GHz} 360 -180 0 0 0.2 0.2 {}
T {105 ohm, 1.5 times stage 1} 360 30 0 0 0.2 0.2 {}
T {21 fF} 520 -80 0 0 0.2 0.2 {}
T {inputs tied in pairs: single-phase differential drive} -200 660 0 0 0.2 0.2 {}
T {rppd bodies on vee} -200 790 0 0 0.2 0.2 {}
