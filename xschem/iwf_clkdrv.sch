v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {iwf_clkdrv} -160 -520 0 0 0.4 0.4 {}
T {clock driver: clkc = clk and g, clkcb its inverse with a delayed fall, en = not pd for the ladder switch} -160 -480 0 0 0.25 0.25 {}
T {pfets at l = 0.2 to cut power-down leakage at ff} -160 -450 0 0 0.2 0.2 {}
T {en} -100 -320 0 0 0.25 0.25 {}
T {enable request s = nor(pd, g, clk)} 240 -320 0 0 0.25 0.25 {}
T {disable request r = nor(en, gb)} 740 -320 0 0 0.25 0.25 {}
T {gate latch g, set only while clk is low} 1180 -320 0 0 0.25 0.25 {}
T {clkc = clk and g} 2060 -320 0 0 0.25 0.25 {}
T {output drivers} 2460 -320 0 0 0.25 0.25 {}
T {pd clears g at once, so clkc stays low in power-down whatever clk does.
g is set only while clk is low, so a release while clk is high starts no
runt pulse. Each request gate is blocked by the state it sets, so no internal
node follows clk in power-down.} -160 260 0 0 0.25 0.25 {}
T {drives the switch gate in 1 ns} -30 -210 0 0 0.18 0.18 {}
T {en fall is not timed} -30 120 0 0 0.18 0.18 {}
T {three-high stack,
l for leakage} 530 -210 0 0 0.18 0.18 {}
T {three-high stack,
l for leakage} 530 -120 0 0 0.18 0.18 {}
T {clk at the output
keeps the stack quiet} 530 -30 0 0 0.18 0.18 {}
T {gb at the rail. With en there, en
rising lifted the idle node 160 mV} 1030 -210 0 0 0.18 0.18 {}
T {stack of two,
l for leakage} 1030 -120 0 0 0.18 0.18 {}
T {latch stack,
l for leakage} 1250 -210 0 0 0.18 0.18 {}
T {latch stack,
l for leakage} 1230 -120 0 0 0.18 0.18 {}
T {latch stack,
l for leakage} 1830 -210 0 0 0.18 0.18 {}
T {latch stack,
l for leakage} 1850 -120 0 0 0.18 0.18 {}
T {matches the clk side} 2270 -210 0 0 0.18 0.18 {}
T {drives the 18 um
pmos gate} 2110 -210 0 0 0.18 0.18 {}
T {stack of two,
clk on top} 2090 -20 0 0 0.18 0.18 {}
T {stack of two,
g at the rail} 2110 120 0 0 0.18 0.18 {}
T {300 ps rise into
150 fF at ss} 2510 -210 0 0 0.18 0.18 {}
T {200 ps fall into
150 fF at ss} 2510 120 0 0 0.18 0.18 {}
T {l = 0.15 halves the channel charge that
turning off kicks into clkcb. On in
power-down, so it adds no leakage} 3650 -210 0 0 0.18 0.18 {}
T {200 ps fall into
100 fF at ss} 3650 120 0 0 0.18 0.18 {}
T {minimum,
light load} 290 120 0 0 0.18 0.18 {}
T {minimum,
light load} 410 120 0 0 0.18 0.18 {}
T {minimum,
light load} 530 120 0 0 0.18 0.18 {}
T {minimum,
light load} 790 120 0 0 0.18 0.18 {}
T {minimum,
light load} 910 120 0 0 0.18 0.18 {}
T {minimum,
light load} 1250 90 0 0 0.18 0.18 {}
T {minimum,
light load} 1410 90 0 0 0.18 0.18 {}
T {minimum,
light load} 1830 90 0 0 0.18 0.18 {}
T {minimum,
light load} 1670 90 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -20 -250 0 0 {name=M1 L=0.2 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -20 80 0 0 {name=M2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 540 -250 0 0 {name=M3 L=0.2 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 540 -160 0 0 {name=M4 L=0.2 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 540 -70 0 0 {name=M5 L=0.2 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 80 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 540 80 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -250 0 0 {name=M9 L=0.2 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -160 0 0 {name=M10 L=0.2 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 80 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 80 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -250 0 0 {name=M15 L=0.2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -160 0 1 {name=M16 L=0.2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 50 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 50 0 1 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -250 0 1 {name=M19 L=0.2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -160 0 0 {name=M20 L=0.2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 50 0 1 {name=M21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 50 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2340 -250 0 1 {name=M23 L=0.2 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -250 0 0 {name=M24 L=0.2 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -60 0 1 {name=M25 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2120 80 0 0 {name=M26 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -250 0 0 {name=M27 L=0.2 W=18 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2520 80 0 0 {name=M28 L=0.15 W=5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3660 -250 0 0 {name=M29 L=0.15 W=9 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3660 80 0 0 {name=M30 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N 0 -280 0 -340 {}
N 0 110 0 200 {}
N 0 -250 30 -250 {}
N 30 -250 30 -340 {}
N 0 80 30 80 {}
N 30 80 30 200 {}
N 0 -220 0 -90 {}
N 0 -90 0 50 {}
N -40 -250 -60 -250 {}
N -60 -250 -60 -90 {}
N -60 -90 -60 80 {}
N -60 80 -40 80 {}
C {devices/ipin.sym} -100 -90 0 0 {name=p1 lab=pd}
N -100 -90 -60 -90 {}
C {devices/opin.sym} 80 -90 0 0 {name=p2 lab=en}
N 0 -90 80 -90 {}
N 560 -280 560 -340 {}
N 560 -220 560 -190 {lab=a1}
N 560 -130 560 -100 {lab=a2}
N 560 -250 590 -250 {}
N 560 -160 590 -160 {}
N 560 -70 590 -70 {}
N 590 -70 590 -160 {}
N 590 -160 590 -250 {}
N 590 -250 590 -340 {}
N 560 -40 560 0 {}
N 560 0 560 20 {}
N 560 20 560 50 {}
N 320 20 440 20 {}
N 440 20 560 20 {}
N 320 20 320 50 {}
N 440 20 440 50 {}
N 320 80 350 80 {}
N 350 80 350 200 {}
N 320 110 320 200 {}
N 440 80 470 80 {}
N 470 80 470 200 {}
N 440 110 440 200 {}
N 560 80 590 80 {}
N 590 80 590 200 {}
N 560 110 560 200 {}
N 520 -250 260 -250 {}
N 260 -250 260 -90 {}
N 260 -90 260 80 {}
N 260 80 280 80 {}
N 520 -160 380 -160 {}
N 380 -160 380 80 {}
N 380 80 400 80 {}
N 520 -70 500 -70 {}
N 500 -70 500 80 {}
N 500 80 520 80 {}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l1 sig_type=std_logic lab=pd}
N 220 -90 260 -90 {}
C {devices/lab_pin.sym} 340 -160 0 0 {name=l2 sig_type=std_logic lab=g}
N 340 -160 380 -160 {}
C {devices/lab_pin.sym} 460 -70 0 0 {name=l3 sig_type=std_logic lab=clk}
N 460 -70 500 -70 {}
C {devices/lab_pin.sym} 640 0 0 1 {name=l4 sig_type=std_logic lab=s}
N 560 0 640 0 {}
N 1060 -280 1060 -340 {}
N 1060 -220 1060 -190 {lab=b1}
N 1060 -130 1060 0 {}
N 1060 -250 1090 -250 {}
N 1060 -160 1090 -160 {}
N 1090 -160 1090 -250 {}
N 1090 -250 1090 -340 {}
N 1060 0 1060 20 {}
N 820 20 940 20 {}
N 940 20 1060 20 {}
N 820 20 820 50 {}
N 940 20 940 50 {}
N 820 80 850 80 {}
N 850 80 850 200 {}
N 820 110 820 200 {}
N 940 80 970 80 {}
N 970 80 970 200 {}
N 940 110 940 200 {}
N 760 -90 760 80 {}
N 760 80 780 80 {}
N 880 -160 880 80 {}
N 880 80 900 80 {}
N 1020 -250 980 -250 {}
N 1020 -160 980 -160 {}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l13 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 980 -160 0 0 {name=l14 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 720 -90 0 0 {name=l5 sig_type=std_logic lab=en}
N 720 -90 760 -90 {}
C {devices/lab_pin.sym} 840 -160 0 0 {name=l6 sig_type=std_logic lab=gb}
N 840 -160 880 -160 {}
N 1280 -280 1280 -340 {}
N 1280 -220 1280 -190 {lab=c1}
N 1280 -250 1310 -250 {}
N 1310 -250 1310 -340 {}
N 1280 -160 1210 -160 {}
N 1210 -160 1210 -340 {}
N 1280 50 1370 50 {}
N 1460 50 1370 50 {}
N 1370 50 1370 200 {}
N 1280 -130 1280 -20 {}
N 1280 -20 1280 20 {}
N 1280 -20 1460 -20 {}
N 1460 -20 1460 -10 {}
N 1460 -10 1460 20 {}
N 1280 80 1280 200 {}
N 1460 80 1460 200 {}
N 1180 -250 1240 -250 {}
N 1180 50 1240 50 {}
N 1180 -250 1180 -90 {}
N 1180 -90 1180 50 {}
N 1540 -160 1320 -160 {}
N 1540 50 1500 50 {}
N 1880 -280 1880 -340 {}
N 1880 -220 1880 -190 {lab=c2}
N 1880 -250 1850 -250 {}
N 1850 -250 1850 -340 {}
N 1880 -160 1950 -160 {}
N 1950 -160 1950 -340 {}
N 1880 50 1790 50 {}
N 1700 50 1790 50 {}
N 1790 50 1790 200 {}
N 1880 -130 1880 -20 {}
N 1880 -20 1880 20 {}
N 1880 -20 1700 -20 {}
N 1700 -20 1700 10 {}
N 1700 10 1700 20 {}
N 1880 80 1880 200 {}
N 1700 80 1700 200 {}
N 1980 -250 1920 -250 {}
N 1980 50 1920 50 {}
N 1980 -250 1980 -90 {}
N 1980 -90 1980 50 {}
N 1620 -160 1840 -160 {}
N 1620 50 1660 50 {}
N 1620 -160 1620 -10 {}
N 1620 -10 1620 50 {}
N 1540 -160 1540 10 {}
N 1540 10 1540 50 {}
N 1460 -10 1620 -10 {}
N 1700 10 1540 10 {}
N 1060 0 1140 0 {}
N 1140 0 1140 -90 {}
N 1140 -90 1180 -90 {}
C {devices/lab_pin.sym} 1980 130 0 1 {name=l8 sig_type=std_logic lab=s}
N 1980 50 1980 130 {}
C {devices/lab_pin.sym} 1540 -200 0 0 {name=l9 sig_type=std_logic lab=gb}
N 1540 -160 1540 -200 {}
N 2140 -250 2230 -250 {}
N 2320 -250 2230 -250 {}
N 2230 -250 2230 -340 {}
N 2140 -280 2140 -340 {}
N 2320 -280 2320 -340 {}
N 2140 -220 2140 -180 {}
N 2140 -180 2140 -90 {}
N 2320 -220 2320 -180 {}
N 2320 -180 2140 -180 {}
N 2140 -30 2140 50 {lab=d1}
N 2140 110 2140 200 {}
N 2140 80 2180 80 {}
N 2180 80 2180 200 {}
N 2140 -60 2090 -60 {}
N 2090 -60 2090 200 {}
N 2100 -250 2070 -250 {}
N 2070 -250 2070 -90 {}
N 2070 -90 2070 80 {}
N 2070 80 2100 80 {}
N 2360 -250 2390 -250 {}
N 2390 -250 2390 -160 {}
N 2390 -160 2390 -60 {}
N 2390 -60 2180 -60 {}
N 1620 -160 1620 -300 {}
N 1620 -300 2020 -300 {}
N 2020 -300 2020 -90 {}
N 2020 -90 2070 -90 {}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l12 sig_type=std_logic lab=g}
C {devices/ipin.sym} 2430 -160 0 1 {name=p3 lab=clk}
N 2390 -160 2430 -160 {}
N 2540 -280 2540 -340 {}
N 2540 110 2540 200 {}
N 2540 -250 2570 -250 {}
N 2570 -250 2570 -340 {}
N 2540 80 2570 80 {}
N 2570 80 2570 200 {}
N 2540 -220 2540 -90 {}
N 2540 -90 2540 50 {}
N 2500 -250 2480 -250 {}
N 2480 -250 2480 -90 {}
N 2480 -90 2480 80 {}
N 2480 80 2500 80 {}
N 2320 -180 2320 -120 {}
N 2320 -120 2440 -120 {}
N 2440 -120 2440 -90 {}
N 2440 -90 2480 -90 {}
N 2540 -90 2600 -90 {}
N 2440 -150 2440 -120 {}
C {devices/lab_pin.sym} 2440 -150 0 0 {name=l16 sig_type=std_logic lab=pre}
N 3680 -280 3680 -340 {}
N 3680 110 3680 200 {}
N 3680 -250 3710 -250 {}
N 3710 -250 3710 -340 {}
N 3680 80 3710 80 {}
N 3710 80 3710 200 {}
N 3680 -220 3680 -90 {}
N 3680 -90 3680 50 {}
N 3640 -250 3620 -250 {}
N 3620 -250 3620 -90 {}
N 3620 -90 3620 80 {}
N 3620 80 3640 80 {}
C {devices/opin.sym} 2600 -20 0 0 {name=p4 lab=clkc}
N 2600 -90 2600 -20 {}
C {devices/opin.sym} 3760 -90 0 0 {name=p5 lab=clkcb}
N 3680 -90 3760 -90 {}
N -160 -340 0 -340 {}
N 0 -340 30 -340 {}
N 30 -340 560 -340 {}
N 560 -340 590 -340 {}
N 590 -340 1060 -340 {}
N 1060 -340 1090 -340 {}
N 1090 -340 1210 -340 {}
N 1210 -340 1280 -340 {}
N 1280 -340 1310 -340 {}
N 1310 -340 1850 -340 {}
N 1850 -340 1880 -340 {}
N 1880 -340 1950 -340 {}
N 1950 -340 2140 -340 {}
N 2140 -340 2230 -340 {}
N 2230 -340 2320 -340 {}
N 2320 -340 2540 -340 {}
N 2540 -340 2570 -340 {}
N -160 200 0 200 {}
N 0 200 30 200 {}
N 30 200 320 200 {}
N 320 200 350 200 {}
N 350 200 440 200 {}
N 440 200 470 200 {}
N 470 200 560 200 {}
N 560 200 590 200 {}
N 590 200 820 200 {}
N 820 200 850 200 {}
N 850 200 940 200 {}
N 940 200 970 200 {}
N 970 200 1060 200 {}
N 1060 200 1090 200 {}
N 1090 200 1280 200 {}
N 1280 200 1370 200 {}
N 1370 200 1460 200 {}
N 1460 200 1700 200 {}
N 1700 200 1790 200 {}
N 1790 200 1880 200 {}
N 1880 200 2090 200 {}
N 2090 200 2140 200 {}
N 2140 200 2180 200 {}
N 2180 200 2540 200 {}
N 2540 200 2570 200 {}
C {devices/iopin.sym} -160 -340 0 1 {name=p6 lab=vdda}
C {devices/iopin.sym} -160 200 0 1 {name=p7 lab=vssa}
T {cbpre = nor(pre, pdb), so clkcb falls one delay after clkc rises and rises with clkc's fall} 2680 -520 0 0 0.25 0.25 {}
T {pre at the rail. With pdb there, pdb
rising lifted nx 230 mV over vdda} 2560 -110 0 0 0.18 0.18 {}
T {pre-driver of clkcb} 2680 -320 0 0 0.25 0.25 {}
T {delay, pdb = pre late} 2980 -320 0 0 0.25 0.25 {}
T {own pre-driver for clkcb. Fed from
clkc, the inverter's channel charge
lifted clkcb 100 mV over vdda} 2680 -470 0 0 0.18 0.18 {}
T {stack of two, twice
the width of one} 2600 -210 0 0 0.18 0.18 {}
T {minimum,
light load} 2620 120 0 0 0.18 0.18 {}
T {minimum,
light load} 2830 160 0 0 0.18 0.18 {}
T {small gate on pre,
keeps clkc's edges} 2940 -210 0 0 0.18 0.18 {}
T {gate at vssa, starves pda's rise. Short, because
as it turns on a long channel drew its charge
from pda, 480 mV under vssa with l = 2} 2930 -130 0 0 0.18 0.18 {}
T {minimum,
clears pda as clk falls} 2940 120 0 0 0.18 0.18 {}
T {squares the
slow pda edge} 3300 -210 0 0 0.18 0.18 {}
T {minimum,
light load} 3300 120 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2740 -250 0 0 {name=M31 L=0.2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2740 -160 0 0 {name=M33 L=0.2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2740 80 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2860 80 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2760 -280 2760 -340 {}
N 2760 -250 2790 -250 {}
N 2790 -250 2790 -340 {}
N 2720 -250 2700 -250 {}
C {devices/lab_pin.sym} 2700 -250 0 0 {name=l17 sig_type=std_logic lab=pre}
N 2760 -220 2760 -190 {lab=nx}
N 2760 -160 2790 -160 {}
N 2790 -160 2790 -250 {}
N 2720 -160 2700 -160 {}
C {devices/lab_pin.sym} 2700 -160 0 0 {name=l18 sig_type=std_logic lab=pdb}
N 2760 -130 2760 -90 {}
N 2760 -90 2760 20 {}
N 2760 20 2760 50 {}
N 2760 110 2760 200 {}
N 2760 80 2790 80 {}
N 2790 80 2790 200 {}
N 2720 80 2700 80 {}
C {devices/lab_pin.sym} 2700 80 0 0 {name=l19 sig_type=std_logic lab=pre}
N 2760 20 2880 20 {}
N 2880 20 2880 50 {}
N 2880 110 2880 200 {}
N 2880 80 2910 80 {}
N 2910 80 2910 200 {}
N 2840 80 2820 80 {}
C {devices/lab_pin.sym} 2820 80 0 0 {name=l20 sig_type=std_logic lab=pdb}
N 2760 -90 2840 -90 {}
C {devices/lab_pin.sym} 2840 -90 0 1 {name=l21 sig_type=std_logic lab=cbpre}
C {sky130_fd_pr/pfet_01v8.sym} 3040 -250 0 0 {name=M35 L=0.2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3040 -160 0 0 {name=M36 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3040 80 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3060 -280 3060 -340 {}
N 3060 -250 3090 -250 {}
N 3090 -250 3090 -340 {}
N 3020 -250 3000 -250 {}
C {devices/lab_pin.sym} 3000 -250 0 0 {name=l22 sig_type=std_logic lab=pre}
N 3060 -220 3060 -190 {lab=ps}
N 3060 -160 3090 -160 {}
N 3090 -160 3090 -250 {}
N 3020 -160 3000 -160 {}
C {devices/lab_pin.sym} 3000 -160 0 0 {name=l23 sig_type=std_logic lab=vssa}
N 3060 -130 3060 -90 {}
N 3060 -90 3060 50 {}
N 3060 110 3060 200 {}
N 3060 80 3090 80 {}
N 3090 80 3090 200 {}
N 3020 80 3000 80 {}
C {devices/lab_pin.sym} 3000 80 0 0 {name=l24 sig_type=std_logic lab=pre}
C {sky130_fd_pr/pfet_01v8.sym} 3240 -250 0 0 {name=M38 L=0.2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3240 80 0 0 {name=M39 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3060 -90 3120 -90 {lab=pda}
N 3120 -90 3200 -90 {}
N 3220 -250 3200 -250 {}
N 3200 -250 3200 -90 {}
N 3200 -90 3200 80 {}
N 3200 80 3220 80 {}
N 3260 -280 3260 -340 {}
N 3260 -250 3290 -250 {}
N 3290 -250 3290 -340 {}
N 3260 -220 3260 -90 {}
N 3260 -90 3260 50 {}
N 3260 110 3260 200 {}
N 3260 80 3290 80 {}
N 3290 80 3290 200 {}
N 3260 -90 3340 -90 {}
C {devices/lab_pin.sym} 3340 -90 0 1 {name=l25 sig_type=std_logic lab=pdb}
N 3580 -90 3620 -90 {}
C {devices/lab_pin.sym} 3580 -90 0 0 {name=l26 sig_type=std_logic lab=cbpre}
N 2570 -340 2760 -340 {}
N 2760 -340 2790 -340 {}
N 2790 -340 3060 -340 {}
N 3060 -340 3090 -340 {}
N 3090 -340 3260 -340 {}
N 3260 -340 3290 -340 {}
N 3290 -340 3680 -340 {}
N 3680 -340 3710 -340 {}
N 3710 -340 3760 -340 {}
N 2570 200 2760 200 {}
N 2760 200 2790 200 {}
N 2790 200 2880 200 {}
N 2880 200 2910 200 {}
N 2910 200 3060 200 {}
N 3060 200 3090 200 {}
N 3090 200 3160 200 {}
N 3160 200 3180 200 {}
N 3180 200 3260 200 {}
N 3260 200 3290 200 {}
N 3290 200 3680 200 {}
N 3680 200 3710 200 {}
N 3710 200 3760 200 {}
C {sky130_fd_pr/nfet_01v8.sym} 3140 80 0 0 {name=M40 L=1.25 W=1.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {about 13 fF on pda, sets the
delay with M36: 1.0 ns at tt and
1.6 ns at ss, so the latch supply
turns on as xa and xb fall, not
against them} 3110 160 0 0 0.18 0.18 {}
N 3120 80 3120 -90 {}
N 3160 50 3180 50 {}
N 3180 50 3180 80 {}
N 3180 80 3180 200 {}
N 3160 80 3180 80 {}
N 3160 110 3160 200 {}
