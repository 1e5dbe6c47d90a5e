* iwf_adc without its decoder, for the searches: clock driver, ladder, bank, latches and input capacitors
* the ladder has its own supply node vddl, so that a bench can measure the string apart
* th1..th7 lack the decoder's gates, which no search reads, and the decoder's wires are grounded
xclkdrv vdda 0 clk pd clkc clkcb en iwf_clkdrv
xladder vddl 0 en t13 t14 t15 t16 t17 t18 t19 iwf_ladder
xbank vdda 0 clkc clkcb inp inn t13 t14 t15 t16 t17 t18 t19
+ op1 op2 op3 op4 op5 op6 op7 on1 on2 on3 on4 on5 on6 on7 iwf_bank
xsrl1 vdda 0 op1 on1 th1 thb1 iwf_srl
xsrl2 vdda 0 op2 on2 th2 thb2 iwf_srl
xsrl3 vdda 0 op3 on3 th3 thb3 iwf_srl
xsrl4 vdda 0 op4 on4 th4 thb4 iwf_srl
xsrl5 vdda 0 op5 on5 th5 thb5 iwf_srl
xsrl6 vdda 0 op6 on6 th6 thb6 iwf_srl
xsrl7 vdda 0 op7 on7 th7 thb7 iwf_srl
xcin 0 inp inn iwf_cin
xwires 0 inp inn clkc clkcb en t13 t14 t15 t16 t17 t18 t19
+ op1 op2 op3 op4 op5 op6 op7 on1 on2 on3 on4 on5 on6 on7
+ th1 th2 th3 th4 th5 th6 th7 0 0 0 iwf_wires
