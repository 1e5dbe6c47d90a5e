v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -160 200 -160 {lab=vssa}
N -200 -160 -200 -130 {lab=vssa}
N -100 -160 -100 -130 {lab=vssa}
N 100 -160 100 -130 {lab=vssa}
N 200 -160 200 -130 {lab=vssa}
N -200 -70 -200 -40 {lab=inp}
N -100 -70 -100 -40 {lab=inp}
N -200 -40 -100 -40 {lab=inp}
N -150 -40 -150 0 {lab=inp}
N 100 -70 100 -40 {lab=inn}
N 200 -70 200 -40 {lab=inn}
N 100 -40 200 -40 {lab=inn}
N 150 -40 150 0 {lab=inn}
N 0 -200 0 -160 {lab=vssa}
C {devices/iopin.sym} 0 -200 3 0 {name=p1 lab=vssa}
C {devices/iopin.sym} -150 0 1 0 {name=p2 lab=inp}
C {devices/iopin.sym} 150 0 1 0 {name=p3 lab=inn}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -100 2 0 {name=Cp1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -100 2 0 {name=Cp2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -100 2 0 {name=Cn1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 2 0 {name=Cn2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
T {2.5 pf a pin holds the kick to lsb/16 behind 1 kohm at ff} -240 40 0 0 0.2 0.2 {}
