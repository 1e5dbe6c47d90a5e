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
   2 pF each   ^ clkc, clkcb
   to vssa     |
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
| inp, inn | input | differential input, common mode vdda/2, full scale +-vdda/4 |
| clk | input | conversion clock, 20 MHz; rising edge decides, falling edge registers |
| pd | input | power-down, active high; clears code and ready asynchronously |
| code2..code0 | output | registered code, MSB first, valid while ready is high |
| ready | output | rises 5 falling clk edges after the synchronised release of pd |

## Results

The figures below come from the sign-off run of `.ci/run` (`make test`, which runs
`signoff run signoff/iwf.toml`) in a fresh clone of commit 04f6169 on 2026-12-24. Every figure is from the
schematic netlists, with junction areas and estimated wire loads, since no block is drawn yet.
"Worst" is the worst corner of tt_1v80_27C, ss_1v62_0C and ff_1v98_70C where a row covers all three.
The run ends SIGNOFF OPEN: every transistor row is met, and the open items are the parts not built
yet, listed in signoff/pending.

| Row | Limit | Figure | Corner |
|---|---|---|---|
| convert_tt, wrong codes on the code-centre staircase | 0 | 0 | tt |
| convert, the same at every corner | 0 | 0 | all three |
| sndr, 781.25 kHz full-scale sine, 128 points | at least 17 dB | 19.84 dB | tt |
| power, whole IP at 20 MS/s | at most 150 uW | 92.4 uW (vdda 89.0, vccd 3.4) | tt |
| sndr_40ms (stretch), 1.5625 MHz at 40 MS/s | at least 17 dB | 19.84 dB | tt |
| dnl, codes 1 to 6, 256-step ramp | at most 0.5 LSB | 0.00 LSB | all three |
| missing_codes | 0 | 0 | all three |
| offset_c1 to offset_c7, sigma of 30 fixed-seed samples | at most 15 mV | 9.0 to 13.2 mV (worst: comparator 1 at ss) | all three |
| delay, 1 mV overdrive, worst comparator and sign | at most 10 ns | 2.27 ns (comparator 3) | ss |
| wake, release to ready | at most 500 ns | 301.5 ns | ss (worst) |
| wake_code, eight codes after ready at +3.5 LSB | 0 | 0 | all three |
| ipd, vdda in power-down with clk running | at most 250 nA | 2.9 nA | ff (worst) |
| ipd_50 (stretch) | at most 50 nA | 2.9 nA | ff (worst) |
| ladder_cm, tap common mode 200 ns after en (own row) | at most 10 mV | 1.25 mV | ss (worst) |
| ladder_settle, tap difference 200 ns after en (own row) | at most 0.0625 LSB | 0.00006 LSB | ss (worst) |

The ramp's DNL is computed against the mean width of codes 1 to 6, so it is zero although every
inner code is 33 steps wide instead of 32. That is a gain error: the offset bench reads the trip
points of comparators 1 and 7 spread over 6.12 LSB on average at tt (2.0% gain error, 1.9% at ss
and 2.2% at ff), which comes from kickback on the signal pins. The delay bench also prints
tcq_100uv_ns, the delay at 0.1 mV, which is 2.78 ns at ss. The power-down reading at tt is
slightly negative (-0.35 nA), so at that corner the toggling clock returns a little more charge to
vdda than the macro leaks. Its cause was not analysed further.

![Registered codes and spectrum of the sndr bench at tt](doc/sndr_tt.png)

The plot was drawn by scripts/plot_sndr.py (`make doc-figures`) from the same run's sndr bench.

Still open, apart from the list in signoff/pending, are four of the architecture's design budgets.
None of them is a limit of the specification, and every row above meets its limit.

| Budget | Target | Reached (block bench, schematic) |
|---|---|---|
| Comparator offset sigma | 8 mV | 10.5 mV at tt (20 seeds); 9.0 to 13.2 mV in the sign-off run |
| Kickback on the signal pins | LSB/16 | 8.7 mV at tt, 12.4 mV at ff 1.98 V 0 C |
| Comparator energy | 250 fJ | 312 fJ at 1.8 V |
| Clock driver edges and power | 200 ps, 20 uW | 324 ps rise at ss, 23 uW at tt |

The block-level figures in this table come from scratch decks run while each block was designed,
which are not part of the repository. Their failures and fixes are in doc/design_notes.rst. The
review of the plan, with the bench that covers each finding, is in doc/design_review.rst, and the
time of every run of the sign-off is in doc/ci_time.rst.

## Tools

The project needs the SKY130 kit under PDK_ROOT (sky130A), xschem, ngspice, Yosys with read_slang,
Python 3 with numpy, scipy, pytest and matplotlib, and `signoff`, the sign-off command installed on
the project's machines. Only a `signoff run` that ends in SIGNOFF PASS is signed off. A run that ends
in SIGNOFF OPEN has every failing item on the list in signoff/pending, which CI prints.

## Use

On a fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `make` | netlists the leaf schematics, synthesises the sequencer and types it into SPICE, writes the stimuli, and runs the typical conversion (codes, then SNDR and power) |
| `make test` | what CI runs: the build, pytest, `signoff run` on every configuration in signoff/, and the pending list |

`signoff sim signoff/iwf.toml BENCH --corner CORNER` runs one bench at one corner while designing.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf schematics and symbols (iwf_ladder is typed out by scripts/gen_ladder_sch.py) |
| spice | upper levels: iwf_bank, iwf_dec, iwf_adc, iwf_top |
| rtl | the sequencer iwf_seq and its synthesis script |
| benches | ngspice decks, the two search benches and the shared bench fixtures |
| meas | measurement code: waveforms, codes, SNDR, DNL, power, the trip-point search |
| scripts | generators and netlist converters |
| tests | pytest, with cases and the deliberate test bugs in tests/faults |
| signoff | the configuration, the copy of the locked limits, and the pending list |
| doc | design notes, the design review table and the CI time log |
