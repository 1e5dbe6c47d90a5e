v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {iwf_mux2} -140 -480 0 0 0.4 0.4 {}
T {nand-nand multiplexer, y = a when s = 0 and y = b when s = 1} -140 -440 0 0 0.25 0.25 {}
T {pfets at l = 0.2 to cut power-down leakage at ff} -140 -410 0 0 0.2 0.2 {}
T {every input sees gates only, so a latch never drives the next mux load through a switch,
and every output is restored} -140 180 0 0 0.2 0.2 {}
T {select inverter} -100 -310 0 0 0.2 0.2 {}
T {na = nand(a, sb)} 190 -310 0 0 0.2 0.2 {}
T {nb = nand(b, s)} 660 -310 0 0 0.2 0.2 {}
T {y = nand(na, nb)} 1130 -310 0 0 0.2 0.2 {}
T {minimum inverter,
drives one nand input} -30 -205 0 0 0.18 0.18 {}
T {minimum inverter} -30 45 0 0 0.18 0.18 {}
T {matches the
stacked pull-down} 220 -205 0 0 0.18 0.18 {}
T {matches the
stacked pull-down} 440 -205 0 0 0.18 0.18 {}
T {stack of two, 2x} 300 -90 0 0 0.18 0.18 {}
T {stack of two, 2x} 220 45 0 0 0.18 0.18 {}
T {matches the
stacked pull-down} 690 -205 0 0 0.18 0.18 {}
T {matches the
stacked pull-down} 910 -205 0 0 0.18 0.18 {}
T {stack of two, 2x} 770 -90 0 0 0.18 0.18 {}
T {stack of two, 2x} 690 45 0 0 0.18 0.18 {}
T {drives the next
mux or flop} 1160 -205 0 0 0.18 0.18 {}
T {drives the next
mux or flop} 1380 -205 0 0 0.18 0.18 {}
T {stack of two,
drives the load} 1240 -90 0 0 0.18 0.18 {}
T {stack of two,
drives the load} 1160 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -20 -250 0 0 {name=M1
L=0.2
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} -20 0 0 0 {name=M2
L=0.15
W=0.42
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
C {sky130_fd_pr/pfet_01v8.sym} 450 -250 0 1 {name=M3
L=0.2
W=0.84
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
C {sky130_fd_pr/pfet_01v8.sym} 230 -250 0 0 {name=M4
L=0.2
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 270 -100 0 1 {name=M5
L=0.15
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 230 0 0 0 {name=M6
L=0.15
W=0.84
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
C {sky130_fd_pr/pfet_01v8.sym} 920 -250 0 1 {name=M7
L=0.2
W=0.84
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
C {sky130_fd_pr/pfet_01v8.sym} 700 -250 0 0 {name=M8
L=0.2
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 740 -100 0 1 {name=M9
L=0.15
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M10
L=0.15
W=0.84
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
C {sky130_fd_pr/pfet_01v8.sym} 1390 -250 0 1 {name=M11
L=0.2
W=1.26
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
C {sky130_fd_pr/pfet_01v8.sym} 1170 -250 0 0 {name=M12
L=0.2
W=1.26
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
C {sky130_fd_pr/nfet_01v8.sym} 1210 -100 0 1 {name=M13
L=0.15
W=1.26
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
C {sky130_fd_pr/nfet_01v8.sym} 1170 0 0 0 {name=M14
L=0.15
W=1.26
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
N 0 -280 0 -340 {}
N 0 30 0 120 {}
N 0 -250 30 -250 {}
N 30 -250 30 -340 {}
N 0 0 30 0 {}
N 30 0 30 120 {}
N 0 -220 0 -125 {}
N 0 -125 0 -30 {}
N -40 -250 -60 -250 {}
N -60 -250 -60 -125 {}
N -60 -125 -60 0 {}
N -60 0 -40 0 {}
C {ipin.sym} -100 -125 0 0 {name=p1 lab=s}
N -100 -125 -60 -125 {}
N 250 -250 340 -250 {}
N 430 -250 340 -250 {}
N 340 -250 340 -340 {}
N 250 -280 250 -340 {}
N 430 -280 430 -340 {}
N 250 -220 250 -180 {}
N 250 -180 250 -130 {}
N 430 -220 430 -180 {}
N 430 -180 250 -180 {}
N 250 -70 250 -30 {lab=x1}
N 250 30 250 120 {}
N 250 0 290 0 {}
N 290 0 290 120 {}
N 250 -100 200 -100 {}
N 200 -100 200 120 {}
N 210 -250 180 -250 {}
N 180 -250 180 -125 {}
N 180 -125 180 0 {}
N 180 0 210 0 {}
N 470 -250 500 -250 {}
N 500 -250 500 -175 {}
N 500 -175 500 -100 {}
N 500 -100 290 -100 {}
N 0 -125 180 -125 {}
C {ipin.sym} 540 -175 0 1 {name=p2 lab=a}
N 500 -175 540 -175 {}
C {lab_pin.sym} 430 -180 0 1 {name=l1 sig_type=std_logic lab=na}
N 720 -250 810 -250 {}
N 900 -250 810 -250 {}
N 810 -250 810 -340 {}
N 720 -280 720 -340 {}
N 900 -280 900 -340 {}
N 720 -220 720 -180 {}
N 720 -180 720 -130 {}
N 900 -220 900 -180 {}
N 900 -180 720 -180 {}
N 720 -70 720 -30 {lab=x2}
N 720 30 720 120 {}
N 720 0 760 0 {}
N 760 0 760 120 {}
N 720 -100 670 -100 {}
N 670 -100 670 120 {}
N 680 -250 650 -250 {}
N 650 -250 650 -125 {}
N 650 -125 650 0 {}
N 650 0 680 0 {}
N 940 -250 970 -250 {}
N 970 -250 970 -175 {}
N 970 -175 970 -100 {}
N 970 -100 760 -100 {}
C {lab_pin.sym} 610 -125 0 0 {name=l2 sig_type=std_logic lab=s}
N 610 -125 650 -125 {}
C {ipin.sym} 1010 -175 0 1 {name=p3 lab=b}
N 970 -175 1010 -175 {}
N 900 -180 900 -140 {}
N 900 -140 1040 -140 {}
N 1040 -140 1040 -125 {}
N 1040 -125 1120 -125 {}
N 1190 -250 1280 -250 {}
N 1370 -250 1280 -250 {}
N 1280 -250 1280 -340 {}
N 1190 -280 1190 -340 {}
N 1370 -280 1370 -340 {}
N 1190 -220 1190 -180 {}
N 1190 -180 1190 -130 {}
N 1370 -220 1370 -180 {}
N 1370 -180 1190 -180 {}
N 1190 -70 1190 -30 {lab=x3}
N 1190 30 1190 120 {}
N 1190 0 1230 0 {}
N 1230 0 1230 120 {}
N 1190 -100 1140 -100 {}
N 1140 -100 1140 120 {}
N 1150 -250 1120 -250 {}
N 1120 -250 1120 -125 {}
N 1120 -125 1120 0 {}
N 1120 0 1150 0 {}
N 1410 -250 1440 -250 {}
N 1440 -250 1440 -175 {}
N 1440 -175 1440 -100 {}
N 1440 -100 1230 -100 {}
C {lab_pin.sym} 1480 -175 0 1 {name=l3 sig_type=std_logic lab=na}
N 1440 -175 1480 -175 {}
C {opin.sym} 1370 -150 0 0 {name=p4 lab=y}
N 1370 -180 1370 -150 {}
N -140 -340 0 -340 {}
N 0 -340 30 -340 {}
N 30 -340 250 -340 {}
N 250 -340 340 -340 {}
N 340 -340 430 -340 {}
N 430 -340 720 -340 {}
N 720 -340 810 -340 {}
N 810 -340 900 -340 {}
N 900 -340 1190 -340 {}
N 1190 -340 1280 -340 {}
N 1280 -340 1370 -340 {}
N 1370 -340 1510 -340 {}
N -140 120 0 120 {}
N 0 120 30 120 {}
N 30 120 200 120 {}
N 200 120 250 120 {}
N 250 120 290 120 {}
N 290 120 670 120 {}
N 670 120 720 120 {}
N 720 120 760 120 {}
N 760 120 1140 120 {}
N 1140 120 1190 120 {}
N 1190 120 1230 120 {}
N 1230 120 1510 120 {}
C {iopin.sym} -140 -340 0 1 {name=p5 lab=vdda}
C {iopin.sym} -140 120 0 1 {name=p6 lab=vssa}
