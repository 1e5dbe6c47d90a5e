srl_delay: set and reset delay of the NOR latch into the load of th
.include $ROOT/build/xschem/iwf_mux2.spice
.include $ROOT/spice/iwf_adc.spice

vvdda vdda 0 {vdd}

* comparator outputs: one pulse per decision, 300 ps edges, low through precharge
vr r 0 pwl(0 0 1n 0 1.3n {vdd} 6n {vdd} 6.3n 0 21n 0 21.3n {vdd} 26n {vdd} 26.3n 0)
vs s 0 pwl(0 0 11n 0 11.3n {vdd} 16n {vdd} 16.3n 0)
xdut vdda 0 s r q qb iwf_srl

* th drives one data input of a first-level multiplexer, selected, and its wire estimate; thb is unloaded
xload vdda 0 q 0 0 y iwf_mux2
xwires 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ q 0 0 0 0 0 0 0 0 0 iwf_wires

.control
set num_threads=1
save s r q qb vdda
tran 2p 30n
let half = 0.5 * v(vdda)[0]

* set at 11 ns, reset at 21 ns, after a first reset that leaves the latch in a known state
meas tran set_q trig v(s) val=$&half td=10n rise=1 targ v(q) val=$&half td=10n rise=1
meas tran set_qb trig v(s) val=$&half td=10n rise=1 targ v(qb) val=$&half td=10n fall=1
meas tran reset_q trig v(r) val=$&half td=20n rise=1 targ v(q) val=$&half td=20n fall=1
meas tran reset_qb trig v(r) val=$&half td=20n rise=1 targ v(qb) val=$&half td=20n rise=1
let set_q_ns = set_q * 1e9
let set_qb_ns = set_qb * 1e9
let reset_q_ns = reset_q * 1e9
let reset_qb_ns = reset_qb * 1e9
let tpd_ns = max(max(set_q_ns, set_qb_ns), max(reset_q_ns, reset_qb_ns))
echo "set_q_ns = $&set_q_ns"
echo "set_qb_ns = $&set_qb_ns"
echo "reset_q_ns = $&reset_q_ns"
echo "reset_qb_ns = $&reset_qb_ns"
echo "tpd_ns = $&tpd_ns"
.endc
.end
