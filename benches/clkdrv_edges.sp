clkdrv_edges: clkc and clkcb edges of the clock driver into the bank's clock load
.include $ROOT/build/layout/iwf_bank.spice
.include $ROOT/spice/iwf_adc.spice

vvdda vdda 0 {vdd}
vpd pd 0 0
* the 40 MS/s clock, the fastest that the macro runs
vclk clk 0 pulse(0 {vdd} 1n 200p 200p 12.3n 25n)
xdrv vdda 0 clk pd clkc clkcb en iwf_clkdrv

* bank at mid-scale: the input at the centre of code 4, so that no comparator sits on its trip point
vinp inp 0 {vdd / 2 + vdd / 64}
vinn inn 0 {vdd / 2 - vdd / 64}
vt13 t13 0 {vdd * 13 / 32}
vt14 t14 0 {vdd * 14 / 32}
vt15 t15 0 {vdd * 15 / 32}
vt16 t16 0 {vdd * 16 / 32}
vt17 t17 0 {vdd * 17 / 32}
vt18 t18 0 {vdd * 18 / 32}
vt19 t19 0 {vdd * 19 / 32}
xbank vdda 0 clkc clkcb inp inn t13 t14 t15 t16 t17 t18 t19
+ op1 op2 op3 op4 op5 op6 op7 on1 on2 on3 on4 on5 on6 on7 iwf_bank

* wire estimates between the blocks; the latch side is grounded
xwires 0 inp inn clkc clkcb en t13 t14 t15 t16 t17 t18 t19
+ op1 op2 op3 op4 op5 op6 op7 on1 on2 on3 on4 on5 on6 on7
+ 0 0 0 0 0 0 0 0 0 0 iwf_wires

* the enable latch starts where a release of pd leaves it, not at its metastable point
.nodeset v(xdrv.g)={vdd} v(xdrv.gb)=0

.control
set num_threads=1
save clk clkc clkcb vdda
tran 10p 41n
let lo = 0.1 * v(vdda)[0]
let hi = 0.9 * v(vdda)[0]

* the second period, after one evaluation and one precharge of the bank
meas tran clkc_rise trig v(clkc) val=$&lo rise=2 targ v(clkc) val=$&hi rise=2
meas tran clkc_fall trig v(clkc) val=$&hi fall=2 targ v(clkc) val=$&lo fall=2
meas tran clkcb_fall trig v(clkcb) val=$&hi fall=2 targ v(clkcb) val=$&lo fall=2
meas tran clkcb_rise trig v(clkcb) val=$&lo rise=2 targ v(clkcb) val=$&hi rise=2
meas tran clkc_high max v(clkc) from=25n to=41n
meas tran clkc_low min v(clkc) from=25n to=41n
meas tran clkcb_high max v(clkcb) from=25n to=41n
meas tran clkcb_low min v(clkcb) from=25n to=41n
let clkc_rise_ps = clkc_rise * 1e12
let clkc_fall_ps = clkc_fall * 1e12
let clkcb_rise_ps = clkcb_rise * 1e12
let clkcb_fall_ps = clkcb_fall * 1e12
let edge_ps = max(max(clkc_rise_ps, clkc_fall_ps), max(clkcb_rise_ps, clkcb_fall_ps))
echo "clkc_rise_ps = $&clkc_rise_ps"
echo "clkc_fall_ps = $&clkc_fall_ps"
echo "clkcb_rise_ps = $&clkcb_rise_ps"
echo "clkcb_fall_ps = $&clkcb_fall_ps"
echo "edge_ps = $&edge_ps"
.endc
.end
