v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1000 -1000 2020 -1000 {lab=vdda}
N -1000 -200 2020 -200 {lab=vssa}
N -180 -910 -180 -1000 {lab=vdda}
N -180 -880 -150 -880 {lab=vdda}
N -150 -880 -150 -1000 {lab=vdda}
N -180 -850 -180 -760 {lab=xa}
N -220 -880 -260 -880 {lab=clkc}
N 180 -910 180 -1000 {lab=vdda}
N 180 -880 150 -880 {lab=vdda}
N 150 -880 150 -1000 {lab=vdda}
N 180 -850 180 -760 {lab=xb}
N 220 -880 260 -880 {lab=clkc}
N -820 -760 -180 -760 {lab=xa}
N 180 -760 820 -760 {lab=xb}
N -720 -560 720 -560 {lab=tail}
N -840 -600 840 -600 {lab=vssa}
N -840 -600 -840 -200 {lab=vssa}
N 840 -600 840 -200 {lab=vssa}
N -720 -690 -720 -760 {lab=xa}
N -720 -630 -720 -560 {lab=tail}
N -720 -660 -700 -660 {lab=vssa}
N -700 -660 -700 -600 {lab=vssa}
N -760 -660 -760 -480 {lab=inp}
N 720 -690 720 -760 {lab=xb}
N 720 -630 720 -560 {lab=tail}
N 720 -660 700 -660 {lab=vssa}
N 700 -660 700 -600 {lab=vssa}
N 760 -660 760 -480 {lab=inn}
N -560 -690 -560 -760 {lab=xa}
N -560 -630 -560 -560 {lab=tail}
N -560 -660 -540 -660 {lab=vssa}
N -540 -660 -540 -600 {lab=vssa}
N -600 -660 -600 -480 {lab=inp}
N 560 -690 560 -760 {lab=xb}
N 560 -630 560 -560 {lab=tail}
N 560 -660 540 -660 {lab=vssa}
N 540 -660 540 -600 {lab=vssa}
N 600 -660 600 -480 {lab=inn}
N -400 -690 -400 -760 {lab=xa}
N -400 -630 -400 -560 {lab=tail}
N -400 -660 -380 -660 {lab=vssa}
N -380 -660 -380 -600 {lab=vssa}
N -440 -660 -440 -440 {lab=refn}
N 400 -690 400 -760 {lab=xb}
N 400 -630 400 -560 {lab=tail}
N 400 -660 380 -660 {lab=vssa}
N 380 -660 380 -600 {lab=vssa}
N 440 -660 440 -440 {lab=refp}
N -240 -690 -240 -760 {lab=xa}
N -240 -630 -240 -560 {lab=tail}
N -240 -660 -220 -660 {lab=vssa}
N -220 -660 -220 -600 {lab=vssa}
N -280 -660 -280 -440 {lab=refn}
N 240 -690 240 -760 {lab=xb}
N 240 -630 240 -560 {lab=tail}
N 240 -660 220 -660 {lab=vssa}
N 220 -660 220 -600 {lab=vssa}
N 280 -660 280 -440 {lab=refp}
N -920 -480 -600 -480 {lab=inp}
N -920 -440 -280 -440 {lab=refn}
N 600 -480 920 -480 {lab=inn}
N 280 -440 920 -440 {lab=refp}
N -80 -450 -80 -560 {lab=tail}
N 80 -450 80 -560 {lab=tail}
N -80 -390 -80 -200 {lab=vssa}
N 80 -390 80 -200 {lab=vssa}
N -80 -420 80 -420 {lab=vssa}
N 0 -420 0 -360 {lab=vssa}
N -80 -360 80 -360 {lab=vssa}
N -120 -420 -120 -320 {lab=clkc}
N 120 -420 120 -320 {lab=clkc}
N -240 -320 120 -320 {lab=clkc}
N 1420 -910 1420 -1000 {lab=vdda}
N 1580 -910 1580 -1000 {lab=vdda}
N 1420 -880 1580 -880 {lab=vdda}
N 1500 -880 1500 -940 {lab=vdda}
N 1420 -940 1580 -940 {lab=vdda}
N 1380 -880 1380 -960 {lab=clkcb}
N 1620 -880 1620 -960 {lab=clkcb}
N 1240 -960 1620 -960 {lab=clkcb}
N 1420 -850 1420 -780 {lab=lt}
N 1580 -850 1580 -780 {lab=lt}
N 1300 -780 1700 -780 {lab=lt}
N 1300 -710 1300 -780 {lab=lt}
N 1700 -710 1700 -780 {lab=lt}
N 1300 -680 1270 -680 {lab=vdda}
N 1270 -680 1270 -1000 {lab=vdda}
N 1700 -680 1730 -680 {lab=vdda}
N 1730 -680 1730 -1000 {lab=vdda}
N 1300 -650 1300 -510 {lab=outp}
N 1700 -650 1700 -510 {lab=outn}
N 1340 -680 1340 -480 {lab=outn}
N 1660 -680 1660 -480 {lab=outp}
N 1300 -620 1660 -560 {lab=outp}
N 1700 -620 1340 -560 {lab=outn}
N 1140 -510 1140 -560 {lab=outp}
N 1000 -560 1300 -560 {lab=outp}
N 1860 -510 1860 -560 {lab=outn}
N 1700 -560 2000 -560 {lab=outn}
N 1100 -480 1060 -480 {lab=xa}
N 1900 -480 1940 -480 {lab=xb}
N 1140 -450 1140 -200 {lab=vssa}
N 1300 -450 1300 -200 {lab=vssa}
N 1140 -480 1170 -480 {lab=vssa}
N 1170 -480 1170 -420 {lab=vssa}
N 1170 -420 1140 -420 {lab=vssa}
N 1300 -480 1270 -480 {lab=vssa}
N 1270 -480 1270 -420 {lab=vssa}
N 1270 -420 1300 -420 {lab=vssa}
N 1860 -450 1860 -200 {lab=vssa}
N 1700 -450 1700 -200 {lab=vssa}
N 1860 -480 1830 -480 {lab=vssa}
N 1830 -480 1830 -420 {lab=vssa}
N 1830 -420 1860 -420 {lab=vssa}
N 1700 -480 1730 -480 {lab=vssa}
N 1730 -480 1730 -420 {lab=vssa}
N 1730 -420 1700 -420 {lab=vssa}
C {devices/iopin.sym} -1000 -1000 0 1 {name=p1 lab=vdda}
C {devices/iopin.sym} -1000 -200 0 1 {name=p2 lab=vssa}
C {devices/ipin.sym} -240 -320 0 0 {name=p3 lab=clkc}
C {devices/ipin.sym} 1240 -960 0 0 {name=p4 lab=clkcb}
C {devices/ipin.sym} -920 -480 0 0 {name=p5 lab=inp}
C {devices/ipin.sym} 920 -480 0 1 {name=p6 lab=inn}
C {devices/ipin.sym} 920 -440 0 1 {name=p7 lab=refp}
C {devices/ipin.sym} -920 -440 0 0 {name=p8 lab=refn}
C {devices/opin.sym} 1000 -560 0 1 {name=p9 lab=outp}
C {devices/opin.sym} 2000 -560 0 0 {name=p10 lab=outn}
C {devices/lab_pin.sym} -820 -760 0 0 {name=l1 lab=xa}
C {devices/lab_pin.sym} 820 -760 0 1 {name=l2 lab=xb}
C {devices/lab_pin.sym} 1060 -480 0 0 {name=l3 lab=xa}
C {devices/lab_pin.sym} 1940 -480 0 1 {name=l4 lab=xb}
C {devices/lab_pin.sym} -260 -880 0 0 {name=l5 lab=clkc}
C {devices/lab_pin.sym} 260 -880 0 1 {name=l6 lab=clkc}
C {devices/lab_wire.sym} 80 -560 0 0 {name=l7 lab=tail}
C {devices/lab_wire.sym} 1580 -780 0 0 {name=l8 lab=lt}
C {sky130_fd_pr/pfet_01v8.sym} -200 -880 0 0 {name=M6
L=0.5
W=0.42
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
C {sky130_fd_pr/pfet_01v8.sym} 200 -880 0 1 {name=M7
L=0.5
W=0.42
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -740 -660 0 0 {name=M1a
L=3
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -580 -660 0 0 {name=M1b
L=3
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -420 -660 0 0 {name=M4a
L=3
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -260 -660 0 0 {name=M4b
L=3
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -660 0 1 {name=M3b
L=3
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -660 0 1 {name=M3a
L=3
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 -660 0 1 {name=M2b
L=3
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 -660 0 1 {name=M2a
L=3
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -100 -420 0 0 {name=M5a
L=0.3
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 100 -420 0 1 {name=M5b
L=0.3
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 1400 -880 0 0 {name=M14a
L=0.3
W=1.0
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
C {sky130_fd_pr/pfet_01v8.sym} 1600 -880 0 1 {name=M14b
L=0.3
W=1.0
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
C {sky130_fd_pr/pfet_01v8.sym} 1320 -680 0 1 {name=M12
L=0.15
W=2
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
C {sky130_fd_pr/pfet_01v8.sym} 1680 -680 0 0 {name=M13
L=0.15
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} 1120 -480 0 0 {name=M8
L=0.15
W=3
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
C {sky130_fd_pr/nfet_01v8.sym} 1320 -480 0 1 {name=M10
L=0.15
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1680 -480 0 0 {name=M11
L=0.15
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1880 -480 0 1 {name=M9
L=0.15
W=3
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
T {long l, precharge has 25 ns} -480 -960 0 0 0.2 0.2 {}
T {long l, precharge has 25 ns} 240 -960 0 0 0.2 0.2 {}
T {quad units of 0.6/3, area set by offset against tap kickback} -800 -830 0 0 0.2 0.2 {}
T {quad units of 0.6/3, area set by offset against tap kickback} 420 -830 0 0 0.2 0.2 {}
T {l of 0.3 for leakage at ff} 140 -400 0 0 0.2 0.2 {}
T {latch tail kept small, its crowbar current sets power} 1640 -950 0 0 0.2 0.2 {}
T {short l for regeneration speed at ss} 1740 -740 0 0 0.2 0.2 {}
T {strong reset hides latch mismatch} 1020 -400 0 0 0.2 0.2 {}
T {regeneration gm at ss} 1740 -400 0 0 0.2 0.2 {}
