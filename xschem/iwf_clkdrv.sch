v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {en for the ladder switch} -60 -1040 0 0 0.3 0.3 {}
T {enable request s = en, clk low, g low} 240 -1040 0 0 0.3 0.3 {}
T {disable request r = pd, clk low, g high} 940 -1040 0 0 0.3 0.3 {}
T {gate latch g, set and cleared only while clk is low} -60 -120 0 0 0.3 0.3 {}
T {clkc = clk and g} 940 -120 0 0 0.3 0.3 {}
T {output drivers} 1440 -120 0 0 0.3 0.3 {}
T {g changes only while clk is low, so a pd edge while clk is high neither
cuts a clkc pulse short nor starts a runt one. Each request gate is blocked
by the state it sets, so no internal node follows clk in power-down.} -60 700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -900 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 -860 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -400 -820 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 -780 0 0 {name=p4 lab=pd}
C {devices/opin.sym} -400 -740 0 0 {name=p5 lab=clkc}
C {devices/opin.sym} -400 -700 0 0 {name=p6 lab=clkcb}
C {devices/opin.sym} -400 -660 0 0 {name=p7 lab=en}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M1 L=0.2 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=lM1s sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 -600 0 0 {name=lM1g sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 -570 0 1 {name=lM1d sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 -600 0 1 {name=lM1b sig_type=std_logic lab=vdda}
T {drives switch gate in 1 ns} -40 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=lM2d sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -20 -400 0 0 {name=lM2g sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 -370 0 1 {name=lM2s sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 -400 0 1 {name=lM2b sig_type=std_logic lab=vssa}
T {en fall is not timed} -40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -920 0 0 {name=M3 L=0.2 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -950 0 1 {name=lM3s sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 280 -920 0 0 {name=lM3g sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 320 -890 0 1 {name=lM3d sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 320 -920 0 1 {name=lM3b sig_type=std_logic lab=vdda}
T {three-high stack, l for leakage} 260 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -760 0 0 {name=M4 L=0.2 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -790 0 1 {name=lM4s sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 280 -760 0 0 {name=lM4g sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 320 -730 0 1 {name=lM4d sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 320 -760 0 1 {name=lM4b sig_type=std_logic lab=vdda}
T {three-high stack, l for leakage} 260 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=M5 L=0.2 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -630 0 1 {name=lM5s sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 280 -600 0 0 {name=lM5g sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 -570 0 1 {name=lM5d sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 320 -600 0 1 {name=lM5b sig_type=std_logic lab=vdda}
T {clk at output keeps stack quiet} 260 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 1 {name=lM6d sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 280 -400 0 0 {name=lM6g sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 320 -370 0 1 {name=lM6s sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 320 -400 0 1 {name=lM6b sig_type=std_logic lab=vssa}
T {minimum, light load} 260 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -430 0 1 {name=lM7d sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 480 -400 0 0 {name=lM7g sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 520 -370 0 1 {name=lM7s sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 520 -400 0 1 {name=lM7b sig_type=std_logic lab=vssa}
T {minimum, light load} 460 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -400 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -430 0 1 {name=lM8d sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 680 -400 0 0 {name=lM8g sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 720 -370 0 1 {name=lM8s sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 720 -400 0 1 {name=lM8b sig_type=std_logic lab=vssa}
T {minimum, light load} 660 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -920 0 0 {name=M9 L=0.2 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -950 0 1 {name=lM9s sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 980 -920 0 0 {name=lM9g sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1020 -890 0 1 {name=lM9d sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1020 -920 0 1 {name=lM9b sig_type=std_logic lab=vdda}
T {three-high stack, l for leakage} 960 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -760 0 0 {name=M10 L=0.2 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -790 0 1 {name=lM10s sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 980 -760 0 0 {name=lM10g sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1020 -730 0 1 {name=lM10d sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1020 -760 0 1 {name=lM10b sig_type=std_logic lab=vdda}
T {three-high stack, l for leakage} 960 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=M11 L=0.2 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=lM11s sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 980 -600 0 0 {name=lM11g sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=lM11d sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=lM11b sig_type=std_logic lab=vdda}
T {clk at output keeps stack quiet} 960 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=lM12d sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 980 -400 0 0 {name=lM12g sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=lM12s sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=lM12b sig_type=std_logic lab=vssa}
T {minimum, light load} 960 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=lM13d sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=lM13g sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=lM13s sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=lM13b sig_type=std_logic lab=vssa}
T {minimum, light load} 1160 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=lM14d sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=lM14g sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=lM14s sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=lM14b sig_type=std_logic lab=vssa}
T {minimum, light load} 1360 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M15 L=0.2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lM15s sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=lM15g sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 20 30 0 1 {name=lM15d sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 20 0 0 1 {name=lM15b sig_type=std_logic lab=vdda}
T {latch stack, l for leakage} -40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=M16 L=0.2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=lM16s sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} -20 160 0 0 {name=lM16g sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 20 190 0 1 {name=lM16d sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 20 160 0 1 {name=lM16b sig_type=std_logic lab=vdda}
T {latch stack, l for leakage} -40 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=lM17d sig_type=std_logic lab=g}
C {devices/lab_pin.sym} -20 360 0 0 {name=lM17g sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 20 390 0 1 {name=lM17s sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 360 0 1 {name=lM17b sig_type=std_logic lab=vssa}
T {minimum, light load} -40 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 360 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 330 0 1 {name=lM18d sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 180 360 0 0 {name=lM18g sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 220 390 0 1 {name=lM18s sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 220 360 0 1 {name=lM18b sig_type=std_logic lab=vssa}
T {minimum, light load} 160 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M19 L=0.2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=lM19s sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 480 0 0 0 {name=lM19g sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 520 30 0 1 {name=lM19d sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 520 0 0 1 {name=lM19b sig_type=std_logic lab=vdda}
T {latch stack, l for leakage} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 160 0 0 {name=M20 L=0.2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 130 0 1 {name=lM20s sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 480 160 0 0 {name=lM20g sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 520 190 0 1 {name=lM20d sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 520 160 0 1 {name=lM20b sig_type=std_logic lab=vdda}
T {latch stack, l for leakage} 460 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 360 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 330 0 1 {name=lM21d sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 480 360 0 0 {name=lM21g sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 520 390 0 1 {name=lM21s sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 520 360 0 1 {name=lM21b sig_type=std_logic lab=vssa}
T {minimum, light load} 460 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 360 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 330 0 1 {name=lM22d sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 680 360 0 0 {name=lM22g sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 720 390 0 1 {name=lM22s sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 720 360 0 1 {name=lM22b sig_type=std_logic lab=vssa}
T {minimum, light load} 660 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 160 0 0 {name=M23 L=0.2 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 130 0 1 {name=lM23s sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 980 160 0 0 {name=lM23g sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1020 190 0 1 {name=lM23d sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1020 160 0 1 {name=lM23b sig_type=std_logic lab=vdda}
T {drives 18 um pmos gate} 960 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 160 0 0 {name=M24 L=0.2 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 1 {name=lM24s sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1180 160 0 0 {name=lM24g sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1220 190 0 1 {name=lM24d sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1220 160 0 1 {name=lM24b sig_type=std_logic lab=vdda}
T {matches clk side} 1160 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 360 0 0 {name=M25 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 330 0 1 {name=lM25d sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 980 360 0 0 {name=lM25g sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1020 390 0 1 {name=lM25s sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1020 360 0 1 {name=lM25b sig_type=std_logic lab=vssa}
T {stack of two, clk on top} 960 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 520 0 0 {name=M26 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 490 0 1 {name=lM26d sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 980 520 0 0 {name=lM26g sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1020 550 0 1 {name=lM26s sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1020 520 0 1 {name=lM26b sig_type=std_logic lab=vssa}
T {stack of two, g at rail} 960 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 160 0 0 {name=M27 L=0.2 W=18 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 130 0 1 {name=lM27s sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1480 160 0 0 {name=lM27g sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1520 190 0 1 {name=lM27d sig_type=std_logic lab=clkc}
C {devices/lab_pin.sym} 1520 160 0 1 {name=lM27b sig_type=std_logic lab=vdda}
T {300 ps rise into 150 ff at ss} 1460 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 360 0 0 {name=M28 L=0.15 W=5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 330 0 1 {name=lM28d sig_type=std_logic lab=clkc}
C {devices/lab_pin.sym} 1480 360 0 0 {name=lM28g sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1520 390 0 1 {name=lM28s sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1520 360 0 1 {name=lM28b sig_type=std_logic lab=vssa}
T {200 ps fall into 150 ff at ss} 1460 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 160 0 0 {name=M29 L=0.2 W=12 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 130 0 1 {name=lM29s sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1780 160 0 0 {name=lM29g sig_type=std_logic lab=clkc}
C {devices/lab_pin.sym} 1820 190 0 1 {name=lM29d sig_type=std_logic lab=clkcb}
C {devices/lab_pin.sym} 1820 160 0 1 {name=lM29b sig_type=std_logic lab=vdda}
T {300 ps rise into 100 ff at ss} 1760 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 360 0 0 {name=M30 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 330 0 1 {name=lM30d sig_type=std_logic lab=clkcb}
C {devices/lab_pin.sym} 1780 360 0 0 {name=lM30g sig_type=std_logic lab=clkc}
C {devices/lab_pin.sym} 1820 390 0 1 {name=lM30s sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1820 360 0 1 {name=lM30b sig_type=std_logic lab=vssa}
T {200 ps fall into 100 ff at ss} 1760 400 0 0 0.2 0.2 {}
