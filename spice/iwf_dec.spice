* iwf_dec thermometer-to-binary decoder
* needs iwf_mux2 from build/xschem/iwf_mux2.spice

.subckt iwf_dec vdda vssa th1 th2 th3 th4 th5 th6 th7 d2 d1 d0

* d2 buffer, pfets at L = 0.2 for power-down leakage at ff
* minimum size, keeps th4 load near the other latches
XM1 d2b th4 vdda vdda sky130_fd_pr__pfet_01v8 L=0.2 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
* minimum size, keeps th4 load near the other latches
XM2 d2b th4 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
* fanout of three selects and a flop
XM3 d2 d2b vdda vdda sky130_fd_pr__pfet_01v8 L=0.2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
* fanout of three selects and a flop
XM4 d2 d2b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* first level
xlow vdda vssa th1 th5 d2 low iwf_mux2
xhigh vdda vssa th3 th7 d2 high iwf_mux2
xd1 vdda vssa th2 th6 d2 d1 iwf_mux2

* second level
xd0 vdda vssa low high d1 d0 iwf_mux2

.ends iwf_dec
