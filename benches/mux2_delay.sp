mux2_delay: worst delay of the multiplexer from a, b or s to y into the next level's load
.include $ROOT/spice/iwf_adc.spice

vvdda vdda 0 {vdd}

* 800 ps ramps, about as slow as a latch output at ss; one input moves every 4 ns
va a 0 pwl(0 0 2n 0 2.8n {vdd} 6n {vdd} 6.8n 0 34n 0 34.8n {vdd})
vb b 0 pwl(0 0 10n 0 10.8n {vdd} 18n {vdd} 18.8n 0 22n 0 22.8n {vdd} 30n {vdd} 30.8n 0)
vs s 0 pwl(0 0 14n 0 14.8n {vdd} 26n {vdd} 26.8n 0 38n 0 38.8n {vdd} 42n {vdd} 42.8n 0)
xdut vdda 0 a b s y iwf_mux2

* y drives the select of a second-level multiplexer, its heaviest input, and the wire estimate of d1,
* which drives that select in the decoder
xload vdda 0 0 vdda y yload iwf_mux2
xwires 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 y 0 iwf_wires

.control
set num_threads=1
save a b s y vdda
tran 2p 46n
let half = 0.5 * v(vdda)[0]

* every arc with the other data input at the opposite level, both directions of y
meas tran a_rise trig v(a) val=$&half td=2n rise=1 targ v(y) val=$&half td=2n rise=1
meas tran a_fall trig v(a) val=$&half td=6n fall=1 targ v(y) val=$&half td=6n fall=1
meas tran s_rise_y_rise trig v(s) val=$&half td=14n rise=1 targ v(y) val=$&half td=14n rise=1
meas tran b_fall trig v(b) val=$&half td=18n fall=1 targ v(y) val=$&half td=18n fall=1
meas tran b_rise trig v(b) val=$&half td=22n rise=1 targ v(y) val=$&half td=22n rise=1
meas tran s_fall_y_fall trig v(s) val=$&half td=26n fall=1 targ v(y) val=$&half td=26n fall=1
meas tran s_rise_y_fall trig v(s) val=$&half td=38n rise=1 targ v(y) val=$&half td=38n fall=1
meas tran s_fall_y_rise trig v(s) val=$&half td=42n fall=1 targ v(y) val=$&half td=42n rise=1
let data_ns = 1e9 * max(max(a_rise, a_fall), max(b_rise, b_fall))
let select_ns = 1e9 * max(max(s_rise_y_rise, s_fall_y_fall), max(s_rise_y_fall, s_fall_y_rise))
let tpd_ns = max(data_ns, select_ns)
echo "data_ns = $&data_ns"
echo "select_ns = $&select_ns"
echo "tpd_ns = $&tpd_ns"
.endc
.end
