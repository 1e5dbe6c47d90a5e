* iwf_cmp: four-input double-tail comparator, outp high when inp - inn > refp - refn

.subckt iwf_cmp vdda vssa clkc clkcb inp inn refp refn outp outn

* reset of xa and xb, long l since precharge has 25 ns
XM6 xa clkc vdda vdda sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM7 xb clkc vdda vdda sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input units of 0.6/3, two a gate, area set by offset against kickback
* each tail carries one signal pair and one reference pair of opposite sides, so that a common-mode
* shift of the input moves both sides of xa and xb alike
XM1a xa inp tailp vssa sky130_fd_pr__nfet_01v8_lvt L=3 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM1b xa inp tailp vssa sky130_fd_pr__nfet_01v8_lvt L=3 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM3a xb refp tailp vssa sky130_fd_pr__nfet_01v8_lvt L=3 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM3b xb refp tailp vssa sky130_fd_pr__nfet_01v8_lvt L=3 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM2a xb inn tailn vssa sky130_fd_pr__nfet_01v8_lvt L=3 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM2b xb inn tailn vssa sky130_fd_pr__nfet_01v8_lvt L=3 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4a xa refn tailn vssa sky130_fd_pr__nfet_01v8_lvt L=3 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4b xa refn tailn vssa sky130_fd_pr__nfet_01v8_lvt L=3 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* compensation capacitors on xa and xb, half an input unit on each tail
* when the tails fall, the input channels draw charge from xa and xb after the reset has let go and
* lift them about 0.85 V over vdda at ff; these gates give the same charge back as the tails fall
XM15p tailp xa tailp vssa sky130_fd_pr__nfet_01v8_lvt L=1.5 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM15n tailn xa tailn vssa sky130_fd_pr__nfet_01v8_lvt L=1.5 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM16p tailp xb tailp vssa sky130_fd_pr__nfet_01v8_lvt L=1.5 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM16n tailn xb tailn vssa sky130_fd_pr__nfet_01v8_lvt L=1.5 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* kick cancellation on the signal pins: as clkc rises these channels give back to each pin about the
* charge that the input channels draw from it as the tails fall, in proportion to its own overdrive
XMk1 clkc inp clkc vssa sky130_fd_pr__nfet_01v8_lvt L=1.5 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMk2 clkc inp clkc vssa sky130_fd_pr__nfet_01v8_lvt L=1.5 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMk3 clkc inn clkc vssa sky130_fd_pr__nfet_01v8_lvt L=1.5 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMk4 clkc inn clkc vssa sky130_fd_pr__nfet_01v8_lvt L=1.5 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* tail switches, l of 0.3 for leakage at ff
XM5a tailp clkc vssa vssa sky130_fd_pr__nfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5b tailn clkc vssa vssa sky130_fd_pr__nfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch supply switch, narrow to limit the crowbar current while xa and xb are still high
XM14a lt clkcb vdda vdda sky130_fd_pr__pfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM14b lt clkcb vdda vdda sky130_fd_pr__pfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch; a wide input pair keeps its mismatch small against the first stage's gain, which the
* compensation of xa and xb shortened, and a short l keeps regeneration fast at ss
XM12 outp outn lt vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13 outn outp lt vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 outp xa vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM9 outn xb vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM10 outp outn vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11 outn outp vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
