# InstantWakeFlash

InstantWakeFlash is a 3-bit, 20 MS/s, fully differential flash ADC hard macro in SKY130 for the
analog wake-up path of a low-power microcontroller. A gated res_high_po ladder and seven four-input
double-tail comparators need no bias to start, so the macro leaks almost nothing in power-down and
hands over a valid code within 500 ns of release. It runs from 1.62 to 1.98 V over 0 to 70 C, with a
differential full scale of half the supply peak to peak (1 LSB = vdda/16, 112.5 mV at 1.8 V) and the
input common mode at mid-supply.

```
              vdda
               |
          iwf_ladder    32 x res_high_po, NMOS power-down switch between t16 and t17,
               |        a cap_mim_m3_1 from each of t13..t19 to vssa
               | t13..t19
               v
inp --+--> iwf_bank --op, on--> 7 x iwf_srl --th1..th7--> iwf_dec --d2..d0--> iwf_seq --> code2..code0, ready
inn --+    7 x iwf_cmp
iwf_cin:       ^ clkc, clkcb
2.5 pF a pin   |
clk -------> iwf_clkdrv --en--> ladder switch
pd  -------> iwf_clkdrv, iwf_seq
```

The analog macro iwf_adc is everything left of iwf_seq and is supplied from vdda. The IP, iwf_top,
adds the wake-up sequencer on sky130_fd_sc_hd cells, supplied from vccd.

## Ports of iwf_top

| Port | Direction | Function |
|---|---|---|
| vdda, vssa | supply | analog macro, 1.62 to 1.98 V |
| vccd, vssd | supply | sequencer |
| inp, inn | input | differential input, common mode vdda/2 (vdda/2 - 25 mV to vdda/2 + 50 mV keeps every trip point within 0.5 LSB, doc/cm_range.rst), full scale +-vdda/4 |
| clk | input | conversion clock, 20 MHz; rising edge decides, falling edge registers |
| pd | input | power-down, active high; clears code and ready asynchronously |
| code2..code0 | output | registered code, MSB first, valid while ready is high |
| ready | output | rises 5 falling clk edges after the synchronised release of pd |

## Results

The datasheet (doc/datasheet.md) gives every figure as min, typical and max over the corners,
with its source and run. The figures below come from the sign-off run of .ci/run in a fresh clone
of commit ca6a262 on 2026-12-26 with an empty HOME (`make test`, which runs `signoff run` on every
configuration in signoff/). CI passed: the configurations of the bank and of the five other leaves
end in SIGNOFF PASS, and signoff/iwf.toml in SIGNOFF OPEN, with the two rows of signoff/pending
below open. The run took 255 CPU minutes and 37.3 minutes of wall time on 8 cores
(/usr/bin/time), over the 150 CPU minutes and 25 minutes that CI must keep. A second run of the
same commit held to four cores took 237 CPU minutes and 62.0 minutes, and the codes bench at tt
alone took 156 CPU s on this commit and 157 s before the clock driver's changes, against 95 to
120 s on earlier days. .ci/run of commit 771d4f9, which changes documents and the wording of
signoff/pending only, and of commit c918704, which also reads the power benches' window in one
place with the same arithmetic, gave the same figure in every row and took 293 CPU minutes and
45.3 minutes, and 318 CPU minutes and 47.3 minutes (doc/ci_time.rst, from the run of c918704).
Later commits change documents and the schematic's text only.
In every transistor row each analog leaf (the bank, the ladder, the input capacitors, the clock
driver, the latches and the multiplexers) is simulated from its extracted layout (capacitance only),
the upper levels from their SPICE netlists with estimated wire loads between the leaves, and the
decoder's d2 buffer and the sequencer's kit cells from their SPICE netlists with junction areas. The model rows come from the real-number model with its parameters from nominal block
simulations on the same netlists at the same corner, and the sequencer rows from its RTL in Icarus
and from the stock OpenROAD flow. "Worst" is the worst of tt_1v80_27C, ss_1v62_0C and ff_1v98_70C
where a row covers all three.

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| convert_tt, wrong codes on the code-centre staircase | 0 | 0 | tt | extracted leaves |
| convert, the same at every corner | 0 | 0 | all three | extracted leaves |
| sndr, 781.25 kHz full-scale sine, 128 points | at least 17 dB | 19.59 dB | tt | extracted leaves |
| power, whole IP at 20 MS/s, the sndr row's 781.25 kHz sine | at most 150 uW | 127.6 uW (vdda 124.2, vccd 3.4) | tt | extracted leaves |
| power_alternating, the same with the input stepping between +3.5 and -3.5 LSB after every falling clk edge (own row) | at most 150 uW | 140.5 uW (vdda 136.1, vccd 4.3) | tt | extracted leaves |
| sndr_40ms (stretch), 1.5625 MHz at 40 MS/s | at least 17 dB | 19.45 dB | tt | extracted leaves |
| dnl, codes 1 to 6, 256-step ramp in steady conversion | at most 0.5 LSB | 0.021 LSB | ff (worst) | extracted leaves |
| missing_codes | 0 | 0 | all three | extracted leaves |
| offset_c1 to offset_c7, sigma of 30 fixed-seed samples | at most 15 mV | 8.3 to 11.7 mV (worst: comparator 3 at ff) | all three | extracted leaves |
| delay, 1 mV overdrive, worst comparator and sign | at most 10 ns | 5.84 ns | ss | extracted leaves |
| wake, release to ready, worse of the two release phases | at most 500 ns | 349.8 ns | ss (worst) | extracted leaves |
| wake_code, eight codes after ready at +3.5 LSB, both phases | 0 | 0 | all three | extracted leaves |
| ipd, vdda in power-down with clk running, 4.2 us after pd rises | at most 250 nA | 3.66 nA | ff (worst) | extracted leaves |
| ipd_50 (stretch) | at most 50 nA | 3.66 nA | ff (worst) | extracted leaves |
| ipd_clk_stopped_high, the same with pd rising 12.5 ns into a high phase of clk and clk stopped high there (own row) | at most 250 nA | 3.44 nA | ff (worst) | extracted leaves |
| model_sndr (stretch), the sndr row's 128-point record | none | 19.59 dB | tt | model |
| model_sndr_error_db (goal), model against transistors | at most 1 dB | 0.00 dB | tt | model and extracted leaves |
| model_code_differences (stretch, own row), codes of that record that differ | at most 2 | 2 | tt | model and extracted leaves |
| model_sndr_2048 (stretch), 498.046875 kHz, 2048 points, bin 51 | none | 19.40 to 19.52 dB | all three | model |
| model_dnl, 4096-step ramp (own row) | at most 0.5 LSB | 0.026 LSB | tt (worst) | model |
| model_inl, end-point line, same ramp (own row) | at most 0.5 LSB | 0.024 LSB | tt (worst) | model |
| logic_bench, failures of the sequencer's bench around the model | 0 | 0 | RTL | Icarus |
| logic_reset, outputs unknown after reset with d unknown | 0 | 0 | RTL | Icarus |
| flow_setup_slow / flow_hold_slow, 5% derate | at least 0 ns | 11.81 / 0.84 ns | ss, 1.60 V, 100 C Liberty | routed netlist |
| flow_setup_fast / flow_hold_fast, 5% derate | at least 0 ns | 11.99 / 0.28 ns | ff, 1.95 V, -40 C Liberty | routed netlist |
| flow_violations, routing and antenna | 0 | 0 | | routed layout |
| logic_leakage (stretch), sequencer | none | 0.23 nW | tt Liberty | routed netlist |
| ladder_cm, tap common mode before every decision from 200 ns to 1.95 us after en (own row) | at most 10 mV | 8.98 mV | ff (worst) | extracted leaves |
| ladder_settle, tap difference over the same decisions (own row) | at most 0.0625 LSB | 0.0024 LSB | ss (worst) | extracted leaves |
| soa_over, highest node of the bank, latches and clock driver over vdda, from en on (own row) | at most 100 mV | 74.0 mV (op6) | ff (worst) | extracted leaves |
| soa_under, lowest node under vssa (own row) | at most 100 mV | 85.2 mV (the clock driver's s; its delay node pda reads 84.1 mV from 1.5 us after en) | ss (worst) | extracted leaves |
| kickback, differential on the pins behind 1 kOhm at the decision instant (own row) | at most 0.0625 LSB | 0.054 LSB (6.7 mV) | ff (worst) | extracted leaves |
| energy, bank per comparison (own row) | at most 250 fJ | 429 fJ, open | tt | extracted leaves |
| trip_points, every trip point less its threshold, ramp in steady conversion (own row) | at most 0.1 LSB | 0.031 LSB (1/32 LSB steps) | ff (worst) | extracted leaves |
| gain_error, span of trip points 1 and 7 against 6 LSB (own row) | at most 3.3% | 1.04% | ff (worst) | extracted leaves |
| cm_shift, outer trip points for the input common mode 25 mV either side (own row) | at most 0.25 LSB | 0.281 LSB, open (0.188 at tt, 0.156 at ff) | ss (worst) | extracted leaves |
| cmp_noise, comparator input-referred noise, estimate from .noise (own row) | at most 0.05 LSB | 0.0074 LSB (0.92 mV) | ff (worst) | extracted leaves |
| tap_noise_ratio, tap noise from .noise against kT/C (own row) | 0.9 to 1.1 | 0.969 to 0.977 | all three | extracted leaves |
| bank_xab_match, extracted C(xa) against C(xb), worst slice (own row) | at most 2% | 0.42% | extraction | extracted bank |
| bank_out_match, extracted C(outp) against C(outn), worst slice (own row) | at most 2% | 0.006% | extraction | extracted bank |
| bank_tail_match, extracted inp and inn coupling onto the tails, worst slice (own row) | at most 10% | 1.19% | extraction | extracted bank |
| iwf_bank delay, extracted bank alone, 1 mV | at most 10 ns | 5.68 ns | ss | extracted bank |
| iwf_bank DRC and LVS | 0 errors, match | 0 errors, match | | layout |
| iwf_ladder settle, every tap within LSB/16 of its final value after en, under the bank's gates (own row) | at most 200 ns | 160.6 ns (123.3 at tt, 92.3 at ff) | ss (worst) | extracted ladder |
| iwf_cin pin_match, C(inp) against C(inn) (own row) | at most 0.5% | 0.0033% | ff (worst) | extracted capacitors |
| iwf_clkdrv clock_edges, slowest 10 to 90% edge of clkc and clkcb into the bank's clock gates (own row) | at most 200 ps | 180.1 ps (155.0 at tt, 145.0 at ff) | ss (worst) | extracted driver |
| iwf_srl latch_delay, s or r to q or qb, th loaded as in the decoder (own row) | at most 1 ns | 0.525 ns | ss | extracted latch |
| iwf_mux2 mux_delay, worst arc, loaded by the next level (own row) | at most 0.8 ns | 0.722 ns | ss | extracted multiplexer |
| DRC and LVS of iwf_ladder, iwf_cin, iwf_clkdrv, iwf_srl and iwf_mux2 | 0 errors, match | 0 errors, match | | layout |

The five planted faults are caught in the same run. logic_bench reads 2 failures with the
synchroniser one flop short (tests/faults/seq_sync_one_flop_short.patch), convert_tt reads 14
wrong codes with the sixth latch's inputs swapped, convert_tt reads 8 wrong codes with t17
and t18 traded in the bank's port list (LVS still matches, because the ports keep their names),
LVS of the bank fails with two taps crossed in the drawn bank, and LVS of the ladder finds t15
and t16 shorted with the t16 rail taken from the wrong end of its segment.

The offset of every comparator, as mean and sigma of the 30 samples at each corner, is in the
datasheet. The offset search starts each step from the precharged operating point, as the
specification sets it, while the ramp, model and cm benches read the trip points in steady
conversion, at least 1.5 us after en with the input crossing the full scale at every clock. There
every trip point lies within 1/32 LSB of its threshold and the gain error is 1.04% at worst
(doc/steady_trips.rst sets the offset means beside them). The delay bench also prints
tcq_100uv_ns, the delay at 0.1 mV, which is 6.95 ns at ss. The wake figure is the later of two
copies, released 1 ns before a falling clk edge and 1 ns after one. The power-down bench resolves
about 1 nA, because the clock's displacement current leaves an integration error of that size at
its 0.5 ns step (doc/design_notes.rst, Benches).

Two of the project's own rows stay open, each after the attempts recorded in doc/design_notes.rst
(Comparator), and are listed in signoff/pending: the bank's energy per comparison (429 fJ at tt
against 250 fJ) and the shift of the outer trip points for 25 mV of input common mode at ss
(0.281 LSB against 0.25 LSB).

At the eight crossings of the specification's ranges (doc/crossings.rst, `make crossings` on
commit 919650c, extracted leaves) every row of codes, wake, steady and delay met its limit except
the energy, which the sign-off reads at tt only and which is open there too. The pd bench read at
six crossings (at most 4.2 nA) and gave no figure at ss_1v62_70C and ss_1v98_0C, where the current
still fell across its window by more than a quarter of its reading (1.39 and 0.79 nA), with the
window 3.6 us after pd that the bench had then. The ramp under
mismatch (doc/mismatch.rst, `make mismatch` on commit 8f89eba, 8 samples at ss) reads a worst DNL
of 0.31 LSB and no missing code.

The real-number model (rtl/iwf_adc_model.sv) runs in Icarus. On each rising clk edge comparator k
compares inp - inn with its trip point (k - 4) vdda/16 + offset_k, its decision reaches the
decoder one clock-to-output delay later, and no code is valid while pd is high or before the
wake-up time after pd falls. The model bench takes the parameters at each corner from nominal
runs on the sign-off netlist. The trip points come from fine ramps of 1/32 LSB in steady conversion
(at least 1.5 us after en, the input changing across the full scale at every clock, every fine step
after a scrambled full-scale level), and one run of iwf_adc from power-down, with the input stepping
between codes 3 and 4, gives the wake-up time of the ladder (116 ns at tt, 144 ns at ss, 95 ns at
ff) and the delay from clk to the code (4.3, 6.6 and 3.2 ns). The bench also converts the sndr row's
record on the analog macro at tt and counts the codes in which the model differs. Noise is not modelled, because the transistor benches carry none, and the estimate below
is under 1% of an LSB. The model reads 19.59 dB on the sndr row's record, as the transistors do. The noise of the comparators is an estimate from .noise of the first stage at the
operating point of its integration phase, because ngspice has no periodic noise analysis and its
devices are silent in transient (doc/noise.rst).

![Registered codes and spectrum of the sndr bench at tt](doc/sndr_tt.png)

The plot was drawn by scripts/plot_sndr.py (`make doc-figures`) from the same run's sndr bench.
The datasheet's other plots are drawn by scripts/plot_datasheet.py and scripts/plot_model.py from
the same run.

## The drawn leaves

Every analog leaf is drawn by its own Magic script in layout/, which places the kit's device
generators at fixed coordinates with the schematic's sizes and labels every port on metal in the
top cell. The scripts share a few drawing procedures (layout/iwf_draw.tcl) and none routes. The
Makefile writes each layout to build/layout/NAME.gds. Each leaf has its own configuration,
signoff/NAME.toml, with the kit's DRC (KLayout and Magic), LVS in netgen, extraction
(capacitance only) and one row on the extracted leaf, and signoff/iwf.toml lists every leaf with
its layout, so that every transistor row of the converter simulates the extracted leaves.

| Leaf | Size | Area | Drawing |
|---|---|---|---|
| iwf_bank | 217.4 um by 38.75 um | 8424 um2 | seven comparator slices of one pitch between dummy lanes, described below |
| iwf_ladder | 247.2 um by 36.3 um | 8964 um2 | 32 res_high_po segments and four dummies in one row, the power-down switch in the middle in an isolated p-well over deep n-well with an n-well ring at vdda, the eight tap capacitors in tap order over the string, symmetric about the switch, and the tap rails leaving the right edge on metal4 at the bank's 0.8 um pitch |
| iwf_cin | 62.7 um by 59.8 um | 3751 um2 | the four 25 um plates in a 2 by 2 common centroid (inp inn over inn inp), inp and inn entering on metal4 at the bottom edge as mirror images |
| iwf_clkdrv | 30.9 um by 12.4 um | 383 um2 | row cell, the clock gate and the clkc buffer, then the delay of the latch-supply clock and its NOR gate and buffer |
| iwf_srl | 10.6 um by 12.4 um | 131 um2 | row cell, the two NOR gates mirror images about the cell's axis |
| iwf_mux2 | 9.2 um by 12.4 um | 114 um2 | row cell |

The row cells are 12 um high between their metal1 rails (vssa at the bottom, vdda at the top), with
an n-well across their whole width that reaches 0.4 um over the top, so that the latches, the
decoder's multiplexers and the clock driver abut in one row along the bank's output edge. They use
local interconnect, metal1 and metal2 only. Every PMOS that the schematics make 0.2 um long for
leakage is 0.2 um long in the layout. The decoder's d2 buffer, four transistors in the SPICE level
iwf_dec, is not drawn yet and is listed in signoff/pending.

The junctions of the switch's isolated p-well and its deep n-well are in no simulation. Magic's
extraction of the kit gives their capacitance only, and the kit's model of the p-well junction drew
microamperes in a transient at 1.1 V of reverse bias (doc/design_notes.rst, Leaf layouts). Their
leakage, about 13 pA at ff from the same models at the operating point, is listed in
signoff/pending beside the power-down current of 3.66 nA at ff.

In the bank the seven comparators are slices of one pitch between dummy lanes. Each slice is mirror-symmetric about its axis, and the mirror maps inp onto
inn, refp onto refn, xa onto xb and tailp onto tailn. The input units of a slice lie in two rows in
common centroid (A = inp, B = inn, C = refp, D = refn), and its compensation units close the rows:

| Row | Units from left to right |
|---|---|
| upper | M15p, tailp A xa D tailn, tailp C xb B tailn, M16n |
| lower | M15n, tailn B xb C tailp, tailn D xa A tailp, M16p |

The gate tracks run between the rows across the whole slice, with inp and inn in the middle, so
that both pins see the same tail strips and straps. The two kick-cancellation units of each pin
are one two-finger device on that pin's lane beside the second stage. A vssa shield runs between
clkc and clkcb across the bank. Its schematic for LVS is spice/iwf_bank.spice over
xschem/iwf_cmp.sch.

![The drawn bank](doc/iwf_bank.png)

![The other drawn leaves, from the left: iwf_ladder, iwf_cin, iwf_clkdrv, iwf_srl and iwf_mux2](doc/iwf_leaves.png)

The pictures are drawn by scripts/plot_layout.py (`make layout-figure`) from the built GDS.

## Open budgets

signoff/pending holds two of the project's own rows, the energy per comparison and the common-mode
shift at ss (above), the parts not built yet (the assembled macro, the drawing of the decoder's
d2 buffer, and the fast wake, window watch and 40 MS/s modes), and the junctions of the ladder switch's wells, which no simulation carries (above).
These of the architecture's budgets are also open. None of them is a limit of
the specification.

| Budget | Target | Reached |
|---|---|---|
| Comparator offset sigma, extracted leaves | 10 mV | 11.7 mV (comparator 3 at ff, sign-off run, extracted leaves); comparators 1, 2, 3, 5 and 7 exceed 10 mV at one corner or more |
| Whole IP, active | 110 uW | 127.6 uW at tt on the sndr row's sine and 140.5 uW with the code changing at every conversion (sign-off run, extracted leaves) |
| CI, the whole of .ci/run | 150 CPU minutes and 25 minutes of wall time on 8 cores | 255 CPU minutes and 37.3 minutes in the run of the Results (293 and 45.3, and 318 and 47.3, in two later runs with the same figures), and 237 CPU minutes in a run held to four cores, so about two hours on a 2-core machine, on a day on which the codes bench at tt alone took 156 CPU s against 95 to 120 s before (doc/ci_time.rst) |
| Clock driver power | 20 uW | 27.0 uW at tt in the sndr bench (the run of the Results, extracted leaves). Its edges meet their 200 ps budget (180.1 ps at ss, clkc falling, in the row of signoff/iwf_clkdrv.toml on the extracted driver) |

The datasheet is doc/datasheet.md and the noise estimate doc/noise.rst. The failures met and their
fixes are in doc/design_notes.rst. The review of the plan, with the
bench that covers each finding, is in doc/design_review.rst, the crossings of the specification's
ranges in doc/crossings.rst, the ramp under mismatch in doc/mismatch.rst, the input common-mode
range in doc/cm_range.rst, and the time of every run of the sign-off in doc/ci_time.rst.

## Tools

The project needs the SKY130 kit under PDK_ROOT (sky130A), xschem, ngspice, Magic, netgen, KLayout,
Yosys with read_slang, Icarus Verilog, the OpenROAD flow scripts under FLOW_HOME, Python 3 with
numpy, scipy, pytest and matplotlib, and `signoff`, the sign-off command installed on the project's
machines. The layout picture needs the Python in $PYTHON_EXE,
which has the klayout module. Only a `signoff run` that ends in SIGNOFF PASS is signed off. A run that ends
in SIGNOFF OPEN has every failing item on the list in signoff/pending, which CI prints.

## Use

On a fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `make` | netlists the leaf schematics, draws every analog leaf, synthesises the sequencer and writes its SPICE netlist with Yosys, writes the stimuli and the IP with each analog block on its own supply net for the sndr bench, and runs the codes, sndr and ramp benches at tt side by side, each into its own log under build/typical, failing when any of their rows misses its limit (the steady bench is left out because its energy row is open; `make typical TYPICAL="codes sndr steady"` runs it too) |
| `make test` | what CI runs: the build, pytest, `signoff run` on every configuration in signoff/, and the pending list |

`signoff sim signoff/iwf.toml BENCH --corner CORNER` runs one bench at one corner while designing, and
`signoff extract signoff/iwf_NAME.toml iwf_NAME` writes a drawn leaf's extracted netlist in seconds.
`make flow` takes the sequencer through the stock OpenROAD flow into build/flow, as the flow bench
does, and `make doc-figures` draws the datasheet's plots and the CI time log from the last
sign-off run in build/signoff.
Six targets run outside CI and write their records into doc/, failures too:

| Command | Record |
|---|---|
| `make crossings` | codes, wake, pd, steady and delay at the eight crossings of crossings/iwf_crossings.toml, in doc/crossings.rst |
| `make mismatch` | the ramp with 8 fixed-seed mismatch samples at ss, in doc/mismatch.rst |
| `make offset-ss100 RUN="..."` | the offset search with 100 samples at ss, in doc/offset_ss100.rst |
| `make clock-stops` | iwf_adc converting, then clk held high and low for 1.5 us with pd low, at tt, ss and ff, with the taps' common mode and the decisions after each stop, in doc/clock_stops.rst |
| `make source-impedance` | the codes bench behind 1, 2, 5 and 10 kOhm, the pins' capacitance, and the kick behind a sensor's source resistance and outside capacitor, at tt, ss and ff, in doc/source_impedance.rst |
| `make cm-sweep` | the trip points of all seven comparators in steady conversion with the input common mode from vdda/2 - 300 mV to vdda/2 + 300 mV at tt, ss and ff, and the range that keeps them within 0.5 LSB, in doc/cm_range.rst |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf schematics and symbols, the input capacitors iwf_cin among them (iwf_ladder is typed out by scripts/gen_ladder_sch.py) |
| spice | the upper levels: iwf_bank, iwf_dec, iwf_adc (with the estimates of the wiring between the leaves), iwf_top |
| layout | one Magic layout script for each drawn leaf, and the drawing procedures that they share |
| rtl | the sequencer iwf_seq and its synthesis script |
| tb | the sequencer's testbenches in Icarus: the self-checking bench around the model, and the reset test |
| flow | the OpenROAD configuration of iwf_seq, its constraints, the script that runs the flow, and the corner reports |
| benches | ngspice decks, the search benches, the bank's capacitance bench, the leaves' own benches, the sequencer's benches and the shared bench fixtures |
| meas | measurement code: waveforms, codes, SNDR, DNL, trip points and gain error from the ramp, fine ramps in steady conversion, power, the trip-point search, steady conversion, extracted capacitance |
| scripts | generators, netlist converters, the kit-cell wrapper of the sequencer's netlist, record collectors and plots |
| tests | pytest, with cases and the deliberate test bugs in tests/faults |
| signoff | the configurations, the copies of the locked limits, and the pending list |
| crossings | configurations of the crossings and the mismatch ramp, outside CI |
| doc | design notes, the design review table, the records and the CI time log |
