* iwf_bank: seven comparators, comparator k trips at (k - 4) LSB

.subckt iwf_bank vdda vssa clkc clkcb inp inn t13 t14 t15 t16 t17 t18 t19
+ op1 op2 op3 op4 op5 op6 op7 on1 on2 on3 on4 on5 on6 on7
x1 vdda vssa clkc clkcb inp inn t13 t19 op1 on1 iwf_cmp
x2 vdda vssa clkc clkcb inp inn t14 t18 op2 on2 iwf_cmp
x3 vdda vssa clkc clkcb inp inn t15 t17 op3 on3 iwf_cmp
x4 vdda vssa clkc clkcb inp inn t16 t16 op4 on4 iwf_cmp
x5 vdda vssa clkc clkcb inp inn t17 t15 op5 on5 iwf_cmp
x6 vdda vssa clkc clkcb inp inn t18 t14 op6 on6 iwf_cmp
x7 vdda vssa clkc clkcb inp inn t19 t13 op7 on7 iwf_cmp
.ends
