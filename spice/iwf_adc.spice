* iwf_adc: the analog macro

.subckt iwf_adc vdda vssa inp inn clk pd d2 d1 d0

* clocks and ladder enable
xclkdrv vdda vssa clk pd clkc clkcb en iwf_clkdrv

* reference ladder
xladder vdda vssa en t13 t14 t15 t16 t17 t18 t19 iwf_ladder

* comparator bank
xbank vdda vssa clkc clkcb inp inn t13 t14 t15 t16 t17 t18 t19
+ op1 op2 op3 op4 op5 op6 op7 on1 on2 on3 on4 on5 on6 on7 iwf_bank

* latches
xsrl1 vdda vssa op1 on1 th1 thb1 iwf_srl
xsrl2 vdda vssa op2 on2 th2 thb2 iwf_srl
xsrl3 vdda vssa op3 on3 th3 thb3 iwf_srl
xsrl4 vdda vssa op4 on4 th4 thb4 iwf_srl
xsrl5 vdda vssa op5 on5 th5 thb5 iwf_srl
xsrl6 vdda vssa op6 on6 th6 thb6 iwf_srl
xsrl7 vdda vssa op7 on7 th7 thb7 iwf_srl

* thermometer to binary
xdec vdda vssa th1 th2 th3 th4 th5 th6 th7 d2 d1 d0 iwf_dec

* input capacitors
xcin vssa inp inn iwf_cin
* estimated routing between the drawn leaves
xwires vssa inp inn clkc clkcb en t13 t14 t15 t16 t17 t18 t19
+ op1 op2 op3 op4 op5 op6 op7 on1 on2 on3 on4 on5 on6 on7
+ th1 th2 th3 th4 th5 th6 th7 d2 d1 d0 iwf_wires
.ends

* estimates of the routing between the leaves, from a floorplan at about 0.2 fF/um on metal 2 and 3;
* the wiring inside every drawn leaf comes from its extraction
.subckt iwf_wires vssa inp inn clkc clkcb en t13 t14 t15 t16 t17 t18 t19
+ op1 op2 op3 op4 op5 op6 op7 on1 on2 on3 on4 on5 on6 on7
+ th1 th2 th3 th4 th5 th6 th7 d2 d1 d0

* inputs from the pin capacitors to the bank, about 25 um
cinp inp vssa 5f
cinn inn vssa 5f

* clocks from the driver to the bank, about 40 um
cclkc clkc vssa 8f
cclkcb clkcb vssa 8f
cen en vssa 10f

* tap rails from the ladder to the bank, about 60 um
ct13 t13 vssa 12f
ct14 t14 vssa 12f
ct15 t15 vssa 12f
ct16 t16 vssa 12f
ct17 t17 vssa 12f
ct18 t18 vssa 12f
ct19 t19 vssa 12f

* comparator to latch, about 15 um
cop1 op1 vssa 3f
cop2 op2 vssa 3f
cop3 op3 vssa 3f
cop4 op4 vssa 3f
cop5 op5 vssa 3f
cop6 op6 vssa 3f
cop7 op7 vssa 3f
con1 on1 vssa 3f
con2 on2 vssa 3f
con3 on3 vssa 3f
con4 on4 vssa 3f
con5 on5 vssa 3f
con6 on6 vssa 3f
con7 on7 vssa 3f

* latch to decoder, about 30 um
cth1 th1 vssa 6f
cth2 th2 vssa 6f
cth3 th3 vssa 6f
cth4 th4 vssa 6f
cth5 th5 vssa 6f
cth6 th6 vssa 6f
cth7 th7 vssa 6f

* decoder to the sequencer, about 50 um
cd2 d2 vssa 10f
cd1 d1 vssa 10f
cd0 d0 vssa 10f
.ends
