v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {iwf_srl} -480 -460 0 0 0.4 0.4 {}
T {nor sr latch, q = nor(r, qb), qb = nor(s, q)} -480 -420 0 0 0.25 0.25 {}
T {pfets at l = 0.2 to cut power-down leakage at ff} -480 -395 0 0 0.2 0.2 {}
T {s = r = 0 while the comparator precharges holds the state} -480 170 0 0 0.2 0.2 {}
T {symmetric on purpose, so it starts metastable if both inputs are 0 at power-up} -480 195 0 0 0.2 0.2 {}
T {2x for the series pair} -340 -200 0 0 0.18 0.18 {}
T {2x for the series pair} 240 -200 0 0 0.18 0.18 {}
T {2x for the series pair} -270 -110 0 0 0.18 0.18 {}
T {2x for the series pair} 170 -110 0 0 0.18 0.18 {}
T {about 13 fF on x1. With q low, M1 turning
off lifted x1 190 mV over vdda} -410 340 0 0 0.18 0.18 {}
T {the same for x2} 230 340 0 0 0.18 0.18 {}
T {about 8 fF, the load th carries. A falling q
pulled the bare qb 120 mV below vssa} -90 340 0 0 0.18 0.18 {}
T {resets q in one stage} -350 65 0 0 0.18 0.18 {}
T {sets the latch in one stage} 210 65 0 0 0.18 0.18 {}
T {holds q low} -120 65 0 0 0.18 0.18 {}
T {holds qb low} 50 65 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -320 -250 0 0 {name=M1
L=0.2
W=1.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -280 -160 0 1 {name=M2
L=0.2
W=1.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -320 10 0 0 {name=M3
L=0.15
W=0.65
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -100 10 0 1 {name=M4
L=0.15
W=0.65
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 320 -250 0 1 {name=M5
L=0.2
W=1.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 280 -160 0 0 {name=M6
L=0.2
W=1.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 320 10 0 1 {name=M7
L=0.15
W=0.65
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 100 10 0 0 {name=M8
L=0.15
W=0.65
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -320 290 0 0 {name=M9
L=1
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 20 290 0 0 {name=M11
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 320 290 0 1 {name=M10
L=1
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -300 -340 -300 -280 {}
N -300 -220 -300 -190 {lab=x1}
N -300 -250 -270 -250 {}
N -270 -250 -270 -340 {}
N -300 -160 -370 -160 {}
N -370 -160 -370 -340 {}
N -300 10 -210 10 {}
N -120 10 -210 10 {}
N -210 10 -210 120 {}
N -300 -130 -300 -60 {}
N -300 -60 -300 -20 {}
N -300 -60 -120 -60 {}
N -120 -60 -120 -50 {}
N -120 -50 -120 -20 {}
N -300 40 -300 120 {}
N -120 40 -120 120 {}
N -400 -250 -340 -250 {}
N -400 10 -340 10 {}
N -400 -250 -400 -100 {}
N -400 -100 -400 10 {}
N -40 -160 -260 -160 {}
N -40 10 -80 10 {}
N 300 -340 300 -280 {}
N 300 -220 300 -190 {lab=x2}
N 300 -250 270 -250 {}
N 270 -250 270 -340 {}
N 300 -160 370 -160 {}
N 370 -160 370 -340 {}
N 300 10 210 10 {}
N 120 10 210 10 {}
N 210 10 210 120 {}
N 300 -130 300 -60 {}
N 300 -60 300 -20 {}
N 300 -60 120 -60 {}
N 120 -60 120 -30 {}
N 120 -30 120 -20 {}
N 300 40 300 120 {}
N 120 40 120 120 {}
N 400 -250 340 -250 {}
N 400 10 340 10 {}
N 400 -250 400 -100 {}
N 400 -100 400 10 {}
N 40 -160 260 -160 {}
N 40 10 80 10 {}
N -480 -340 -400 -340 {}
N -400 -340 -370 -340 {}
N -370 -340 -300 -340 {}
N -300 -340 -270 -340 {}
N -270 -340 270 -340 {}
N 270 -340 300 -340 {}
N 300 -340 370 -340 {}
N 370 -340 400 -340 {}
N 400 -340 480 -340 {}
N -480 120 -300 120 {}
N -300 120 -210 120 {}
N -210 120 -120 120 {}
N -120 120 120 120 {}
N 120 120 210 120 {}
N 210 120 300 120 {}
N 300 120 480 120 {}
N 40 -160 40 -50 {}
N 40 -50 40 10 {}
N -40 -160 -40 -30 {}
N -40 -30 -40 10 {}
N -120 -50 40 -50 {}
N 120 -30 -40 -30 {}
N 40 -160 40 -240 {}
N -40 -160 -40 -240 {}
C {iopin.sym} -480 -340 0 1 {name=p1 lab=vdda}
C {iopin.sym} -480 120 0 1 {name=p2 lab=vssa}
C {ipin.sym} 440 -100 0 1 {name=p3 lab=s}
N 400 -100 440 -100 {}
C {ipin.sym} -440 -100 0 0 {name=p4 lab=r}
N -440 -100 -400 -100 {}
C {opin.sym} 40 -240 0 0 {name=p5 lab=q}
C {opin.sym} -40 -240 0 1 {name=p6 lab=qb}
C {lab_pin.sym} -300 -212 0 0 {name=l1 lab=x1}
C {lab_pin.sym} 300 -212 0 1 {name=l2 lab=x2}
N -380 290 -340 290 {}
C {lab_pin.sym} -380 290 0 0 {name=l3 lab=x1}
N -300 260 -300 290 {}
N -300 290 -300 320 {}
N -300 290 -260 290 {}
C {lab_pin.sym} -260 290 0 1 {name=l4 lab=vssa}
N -40 290 0 290 {}
C {lab_pin.sym} -40 290 0 0 {name=l5 lab=qb}
N 40 260 40 290 {}
N 40 290 40 320 {}
N 40 290 80 290 {}
C {lab_pin.sym} 80 290 0 1 {name=l6 lab=vdda}
N 380 290 340 290 {}
C {lab_pin.sym} 380 290 0 1 {name=l7 lab=x2}
N 300 260 300 290 {}
N 300 290 300 320 {}
N 300 290 260 290 {}
C {lab_pin.sym} 260 290 0 0 {name=l8 lab=vssa}
