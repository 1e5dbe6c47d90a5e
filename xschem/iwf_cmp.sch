v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {iwf_cmp} -1700 -1560 0 0 0.4 0.4 {}
T {four-input double-tail comparator, outp high when inp - inn > refp - refn} -1700 -1520 0 0 0.25 0.25 {}
T {reset} -1540 -1420 0 0 0.25 0.25 {}
T {input units} -1140 -1420 0 0 0.25 0.25 {}
T {compensation} 0 -1420 0 0 0.25 0.25 {}
T {kick cancellation} 600 -1420 0 0 0.25 0.25 {}
T {tail switches} 1180 -1420 0 0 0.25 0.25 {}
T {latch supply} 1480 -1420 0 0 0.25 0.25 {}
T {latch} 1800 -1420 0 0 0.25 0.25 {}
T {long l, precharge
has 25 ns} -1540 -1380 0 0 0.18 0.18 {}
T {units of 0.6/3, two a gate, area set by offset against kickback.
Each tail takes a signal pair and a reference pair of opposite sides,
so a common-mode shift of the input moves xa and xb alike} -1140 -1380 0 0 0.18 0.18 {}
T {half an input unit on each tail.
The input channels draw charge from xa and
xb as the tails fall, after the reset has let
go, and lift them 0.85 V over vdda at ff.
These gates give the same charge back} 0 -1380 0 0 0.18 0.18 {}
T {narrow, limits the crowbar
current while xa and xb
are still high} 1480 -1380 0 0 0.18 0.18 {}
T {2/0.15 pfets, short l keeps
regeneration fast at ss} 1800 -1380 0 0 0.18 0.18 {}
T {two units a pin. As clkc rises they give back
to the pin about the charge that its input
channels draw as the tails fall, in proportion
to its own overdrive} 600 40 0 0 0.18 0.18 {}
T {l = 0.3 for
leakage at ff} 1180 40 0 0 0.18 0.18 {}
T {wide input pair (6/0.15) keeps its mismatch
small against the first stage's gain, which
the compensation of xa and xb shortened} 1800 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -1500 -1100 0 0 {name=M6 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1260 -1100 0 1 {name=M7 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1100 -800 0 0 {name=M1a L=3 W=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -970 -800 0 0 {name=M1b L=3 W=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -840 -800 0 0 {name=M3a L=3 W=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -710 -800 0 0 {name=M3b L=3 W=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -580 -800 0 0 {name=M2a L=3 W=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -450 -800 0 0 {name=M2b L=3 W=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -320 -800 0 0 {name=M4a L=3 W=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -190 -800 0 0 {name=M4b L=3 W=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 -800 1 0 {name=M15p L=1.5 W=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -800 1 0 {name=M15n L=1.5 W=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 -800 1 0 {name=M16p L=1.5 W=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -800 1 0 {name=M16n L=1.5 W=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 -420 1 0 {name=Mk1 L=1.5 W=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -420 1 0 {name=Mk2 L=1.5 W=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 -420 1 0 {name=Mk3 L=1.5 W=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -420 1 0 {name=Mk4 L=1.5 W=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -200 0 0 {name=M5a L=0.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -200 0 0 {name=M5b L=0.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -1100 0 0 {name=M14a L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -1100 0 0 {name=M14b L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -900 0 1 {name=M12 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2180 -900 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -500 0 0 {name=M8 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -500 0 1 {name=M9 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -500 0 1 {name=M10 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2180 -500 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {iopin.sym} -1700 -1200 0 1 {name=p1 lab=vdda}
C {iopin.sym} -1700 0 0 1 {name=p2 lab=vssa}
C {ipin.sym} -1700 -300 0 0 {name=p3 lab=clkc}
C {ipin.sym} 1440 -1050 0 0 {name=p4 lab=clkcb}
C {ipin.sym} -1700 -580 0 0 {name=p5 lab=inp}
C {ipin.sym} -1700 -520 0 0 {name=p6 lab=inn}
C {ipin.sym} -1700 -550 0 0 {name=p7 lab=refp}
C {ipin.sym} -1700 -490 0 0 {name=p8 lab=refn}
C {opin.sym} 1720 -720 0 1 {name=p9 lab=outp}
C {opin.sym} 2380 -720 0 0 {name=p10 lab=outn}
C {lab_wire.sym} -1160 -960 0 0 {name=l1 lab=xa}
C {lab_wire.sym} -1160 -920 0 0 {name=l2 lab=xb}
C {lab_wire.sym} 1000 -680 0 0 {name=l3 lab=tailp}
C {lab_wire.sym} 1000 -640 0 0 {name=l4 lab=tailn}
C {lab_wire.sym} 1820 -1020 0 0 {name=l5 lab=lt}
N -1700 -1200 2230 -1200 {}
N -1700 0 2260 0 {}
N -1480 -1130 -1480 -1200 {}
N -1480 -1100 -1450 -1100 {}
N -1450 -1100 -1450 -1200 {}
N -1280 -1130 -1280 -1200 {}
N -1280 -1100 -1310 -1100 {}
N -1310 -1100 -1310 -1200 {}
N -1480 -1070 -1480 -960 {}
N -1280 -1070 -1280 -920 {}
N -1520 -1100 -1520 -300 {}
N -1240 -1100 -1240 -300 {}
N -1480 -960 1580 -960 {}
N 1580 -960 1580 -500 {}
N 1580 -500 1800 -500 {}
N -1280 -920 1600 -920 {}
N 1600 -920 1600 -660 {}
N 1600 -660 2340 -660 {}
N 2340 -660 2340 -500 {}
N 2340 -500 2300 -500 {}
N -1700 -580 800 -580 {}
N -1700 -550 -730 -550 {}
N -1700 -520 1080 -520 {}
N -1700 -490 -210 -490 {}
N -1700 -300 1360 -300 {}
N -1080 -680 1260 -680 {}
N -560 -640 1400 -640 {}
N -1140 -740 480 -740 {}
N -1140 -740 -1140 0 {}
N -1080 -830 -1080 -960 {}
N -1080 -770 -1080 -680 {}
N -1120 -800 -1120 -580 {}
N -1080 -800 -1050 -800 {}
N -1050 -800 -1050 -740 {}
N -950 -830 -950 -960 {}
N -950 -770 -950 -680 {}
N -990 -800 -990 -580 {}
N -950 -800 -920 -800 {}
N -920 -800 -920 -740 {}
N -820 -830 -820 -920 {}
N -820 -770 -820 -680 {}
N -860 -800 -860 -550 {}
N -820 -800 -790 -800 {}
N -790 -800 -790 -740 {}
N -690 -830 -690 -920 {}
N -690 -770 -690 -680 {}
N -730 -800 -730 -550 {}
N -690 -800 -660 -800 {}
N -660 -800 -660 -740 {}
N -560 -830 -560 -920 {}
N -560 -770 -560 -640 {}
N -600 -800 -600 -520 {}
N -560 -800 -530 -800 {}
N -530 -800 -530 -740 {}
N -430 -830 -430 -920 {}
N -430 -770 -430 -640 {}
N -470 -800 -470 -520 {}
N -430 -800 -400 -800 {}
N -400 -800 -400 -740 {}
N -300 -830 -300 -960 {}
N -300 -770 -300 -640 {}
N -340 -800 -340 -490 {}
N -300 -800 -270 -800 {}
N -270 -800 -270 -740 {}
N -170 -830 -170 -960 {}
N -170 -770 -170 -640 {}
N -210 -800 -210 -490 {}
N -170 -800 -140 -800 {}
N -140 -800 -140 -740 {}
N 60 -820 60 -960 {}
N 30 -780 30 -680 {}
N 90 -780 90 -680 {}
N 60 -780 60 -740 {}
N 200 -820 200 -960 {}
N 170 -780 170 -640 {}
N 230 -780 230 -640 {}
N 200 -780 200 -740 {}
N 340 -820 340 -920 {}
N 310 -780 310 -680 {}
N 370 -780 370 -680 {}
N 340 -780 340 -740 {}
N 480 -820 480 -920 {}
N 450 -780 450 -640 {}
N 510 -780 510 -640 {}
N 480 -780 480 -740 {}
N 660 -440 660 -580 {}
N 630 -400 630 -300 {}
N 690 -400 690 -300 {}
N 660 -400 660 0 {}
N 800 -440 800 -580 {}
N 770 -400 770 -300 {}
N 830 -400 830 -300 {}
N 800 -400 800 0 {}
N 940 -440 940 -520 {}
N 910 -400 910 -300 {}
N 970 -400 970 -300 {}
N 940 -400 940 0 {}
N 1080 -440 1080 -520 {}
N 1050 -400 1050 -300 {}
N 1110 -400 1110 -300 {}
N 1080 -400 1080 0 {}
N 1260 -230 1260 -680 {}
N 1220 -200 1220 -300 {}
N 1260 -170 1260 0 {}
N 1260 -200 1290 -200 {}
N 1290 -200 1290 0 {}
N 1400 -230 1400 -640 {}
N 1360 -200 1360 -300 {}
N 1400 -170 1400 0 {}
N 1400 -200 1430 -200 {}
N 1430 -200 1430 0 {}
N 1560 -1130 1560 -1200 {}
N 1560 -1100 1590 -1100 {}
N 1590 -1100 1590 -1200 {}
N 1560 -1070 1560 -1020 {}
N 1520 -1100 1500 -1100 {}
N 1500 -1100 1500 -1050 {}
N 1700 -1130 1700 -1200 {}
N 1700 -1100 1730 -1100 {}
N 1730 -1100 1730 -1200 {}
N 1700 -1070 1700 -1020 {}
N 1660 -1100 1640 -1100 {}
N 1640 -1100 1640 -1050 {}
N 1440 -1050 1640 -1050 {}
N 1560 -1020 2200 -1020 {}
N 1900 -930 1900 -1020 {}
N 1900 -900 1870 -900 {}
N 1870 -900 1870 -1200 {}
N 2200 -930 2200 -1020 {}
N 2200 -900 2230 -900 {}
N 2230 -900 2230 -1200 {}
N 1900 -870 1900 -530 {}
N 2200 -870 2200 -530 {}
N 1940 -900 2200 -820 {}
N 2160 -900 1900 -820 {}
N 1840 -530 1840 -560 {}
N 1840 -560 1900 -560 {}
N 2260 -530 2260 -560 {}
N 2260 -560 2200 -560 {}
N 1940 -500 2200 -600 {}
N 2160 -500 1900 -600 {}
N 1840 -470 1840 0 {}
N 1900 -470 1900 0 {}
N 2200 -470 2200 0 {}
N 2260 -470 2260 0 {}
N 1840 -500 1900 -500 {}
N 1870 -500 1870 0 {}
N 2200 -500 2260 -500 {}
N 2230 -500 2230 0 {}
N 1900 -720 1720 -720 {}
N 2200 -720 2380 -720 {}
