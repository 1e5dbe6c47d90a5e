# InstantWakeFlash datasheet

InstantWakeFlash is a 3-bit, 20 MS/s, fully differential flash ADC hard macro in SKY130 for the
analog wake-up path of a low-power microcontroller. A res_high_po ladder gated by an NMOS switch
and seven four-input double-tail comparators need no bias current to start, so the macro draws a
few nanoamps in power-down and hands over a valid code within 350 ns of release at 20 MHz. Every
threshold is a fraction of vdda, so the transfer tracks the supply from 1.62 to 1.98 V. The
differential full scale is half the supply peak to peak, and 1 LSB is vdda/16 (112.5 mV at 1.8 V).

```
              vdda
               |
          iwf_ladder    32 x res_high_po, NMOS power-down switch between t16 and t17,
               |        a cap_mim_m3_1 from each of t13..t19 to vssa
               | t13..t19
               v
inp --+--> iwf_bank --op, on--> 7 x iwf_srl --th1..th7--> iwf_dec --d2..d0--> iwf_seq --> code2..code0, ready
inn --+    7 x iwf_cmp
 2.5 pF each   ^ clkc, clkcb
   to vssa     |
clk -------> iwf_clkdrv --en--> ladder switch
pd  -------> iwf_clkdrv, iwf_seq
```

Comparator k (1 to 7) compares inp - inn with the tap pair t(12+k) - t(20-k), so it trips at
(k - 4) LSB. Its first stage has two tails, each carrying one signal input and one tap of the
opposite side (inp with refp, inn with refn), which keeps every gate between 12/32 and 20/32 of
vdda and makes a shift of the input common mode move both first-stage nodes alike. Small
capacitor units from the first-stage nodes to the tails hold those nodes within 0.1 V of vdda as
the tails fall, and two units a pin on clkc give back the charge that the input channels draw. iwf_clkdrv turns the
latch supply on (clkcb falls) 0.8 to 2.1 ns after clkc rises (extracted driver, run A), once the
first stage has started to fall, so that the latch does not draw current against its reset, and
off with clkc's fall. An SR latch holds each decision
through the precharge, a three-level multiplexer decoder turns the thermometer code into d2..d0,
and the wake-up sequencer iwf_seq registers the code and raises ready. The analog macro iwf_adc
is supplied from vdda, and the IP iwf_top adds iwf_seq on sky130_fd_sc_hd cells, supplied from
vccd.

## Pins of iwf_top

| Pin | Direction | Function |
|---|---|---|
| vdda, vssa | supply | analog macro |
| vccd, vssd | supply | wake-up sequencer |
| inp, inn | analog input | differential input, common mode vdda/2 |
| clk | digital input | conversion clock, the rising edge decides and the falling edge registers |
| pd | digital input | power-down, active high, clears code2..code0 and ready asynchronously |
| code2, code1, code0 | digital output | registered code, MSB first, valid while ready is high |
| ready | digital output | high from the seventh falling clk edge after pd falls until pd rises |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdda | 1.62 | 1.80 | 1.98 | V |
| vccd | | equal to vdda | | V |
| Temperature | 0 | 27 | 70 | C |
| clk frequency | | 20 | 40 | MHz |
| clk duty cycle | | 50 | | % |
| Input common mode, every trip point within 0.5 LSB | vdda/2 - 0.025 | vdda/2 | vdda/2 + 0.050 | V |
| Differential input, inp - inn | -vdda/4 | | +vdda/4 | V |
| Source impedance, each pin, every code right at 20 MS/s, input steps of at most 1 LSB between conversions | | 1 | 5 | kOhm |

The corners of sign-off are tt at 1.80 V and 27 C, ss at 1.62 V and 0 C with high resistors and
capacitors, and ff at 1.98 V and 70 C with low resistors and capacitors. Every bench ties vccd to
vdda, drives clk and pd through a kit buffer (sky130_fd_sc_hd__buf_1) from 200 ps edges, and
loads each output with the same buffer. Operation at 40 MHz is shown at tt only.

clk may stop only while pd is high. A clock stopped with pd low leaves the taps' common mode up to
17.8 mV off at ff for ten decisions after a stop high, and after a stop low the first decision
reads comparator 7 high 0.06 LSB below its threshold at tt and ff (Clock stops with pd low, run C).
The source impedance was swept in the Source impedance record (run S). Behind 10 kOhm at ss the
first code after 2 of the staircase's 1 LSB steps was wrong.

## Electrical characteristics

Min and max are the least and greatest figure of tt, ss and ff, with the corner in parentheses,
and typ is the tt figure. A figure under typ alone was taken at one corner only, which is tt
except for the comparator delay, taken at ss. In the source column, "extracted leaves" means that
every analog leaf is simulated from its extracted layout (capacitance only), with the upper levels,
the decoder's d2 buffer and the sequencer's kit cells from their SPICE netlists and estimated wire
loads between the leaves. "Extracted bank" (run S) means the extracted comparator bank with every
other block on its schematic, junction areas and estimated wire loads. The runs are listed below
the table.

| Parameter | Conditions | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| Resolution | | | 3 | | bit | design | |
| LSB | vdda/16 | 101.25 | 112.5 | 123.75 | mV | design | |
| Wrong codes | code-centre staircase up and down, two clocks a code | 0 | 0 | 0 | | extracted leaves | A |
| Missing codes | 256-step full-scale ramp | 0 | 0 | 0 | | extracted leaves | A |
| DNL, largest of codes 1 to 6 | 256-step ramp in steady conversion, LSB from the mean width of codes 1 to 6 | 0 (tt and ss) | 0 | 0.021 (ff) | LSB | extracted leaves | A |
| DNL of the model, largest of codes 1 to 6 | 4096-step ramp | 0 (ss) | 0.026 | 0.026 (tt) | LSB | model | A |
| INL of the model, largest of codes 1 to 6 | the same ramp, end-point line | 0 (ss) | 0.024 | 0.024 (tt) | LSB | model | A |
| Gain error | span of the trip points of comparators 1 and 7 against 6 LSB, ramp in steady conversion | 0.00 (tt and ss) | 0.00 | 1.04 (ff) | % | extracted leaves | A |
| Trip point less threshold, worst comparator | the same ramp, 1/32 LSB a step | 0.000 (tt and ss) | 0.000 | 0.031 (ff) | LSB | extracted leaves | A |
| Trip-point shift for 25 mV of input common mode | comparators 1, 2, 6 and 7, fine ramps in steady conversion | 0.156 (ff) | 0.188 | 0.281 (ss) | LSB | extracted leaves | A |
| Offset sigma, worst comparator | 30 fixed-seed samples, the worst comparator at each corner (7 at tt, 2 at ss, 3 at ff) | 11.08 (ss) | 11.13 | 11.67 (ff) | mV | extracted leaves | A |
| Input-referred noise sigma, worst comparator | estimate from .noise, comparator 1 | 0.75 (ss) | 0.82 | 0.92 (ff) | mV | extracted leaves | A |
| Input-referred noise sigma, worst comparator | the same in LSB | 0.0073 (tt) | 0.0073 | 0.0074 (ff) | LSB | extracted leaves | A |
| Tap noise | .noise of the ladder, 1 Hz to 1 THz, t16, the tap furthest from kT/C | 44.9 (ss) | 49.7 | 56.3 (ff) | uV rms | extracted leaves | A |
| SNDR | 781.25 kHz full-scale sine, 128 points, 20 MS/s | | 19.59 | | dB | extracted leaves | A |
| SNDR | 1.5625 MHz full-scale sine, 128 points, 40 MS/s | | 19.45 | | dB | extracted leaves | A |
| SNDR of the model | the same 128-point record as the transistors, 20 MS/s | | 19.59 | | dB | model | A |
| SNDR of the model | 498.046875 kHz full-scale sine, 2048 points, bin 51 | 19.40 (ff) | 19.47 | 19.52 (ss) | dB | model | A |
| Model SNDR less transistor SNDR | 128 points, at most 1 dB | | 0.00 | | dB | model | A |
| Codes of that record where the model differs | 128 points | | 2 | | | model | A |
| Active power, whole IP | 20 MS/s, full-scale 781.25 kHz sine | | 127.6 | | uW | extracted leaves | A |
| of which vdda and vccd | the same | | 124.2 and 3.4 | | uW | extracted leaves | A |
| of which the ladder | the same | | 36.0 | | uW | extracted leaves | A |
| of which the comparator bank | the same | | 59.2 | | uW | extracted leaves | A |
| of which the latches and the decoder | the same | | 2.0 | | uW | extracted leaves | A |
| of which the clock driver | the same | | 27.0 | | uW | extracted leaves | A |
| of which the sequencer (vccd) | the same | | 3.4 | | uW | extracted leaves | A |
| Active power, whole IP | 20 MS/s, input stepping between +3.5 and -3.5 LSB after every falling clk edge, so that the code changes at every conversion | | 140.5 | | uW | extracted leaves | A |
| of which vdda and vccd | the same | | 136.1 and 4.3 | | uW | extracted leaves | A |
| of which the ladder | the same | | 36.0 | | uW | extracted leaves | A |
| of which the comparator bank | the same | | 57.3 | | uW | extracted leaves | A |
| of which the latches and the decoder | the same | | 15.8 | | uW | extracted leaves | A |
| of which the clock driver | the same | | 27.0 | | uW | extracted leaves | A |
| of which the sequencer (vccd) | the same | | 4.3 | | uW | extracted leaves | A |
| Active power, whole IP | 40 MS/s, full-scale 1.5625 MHz sine | | 219.1 | | uW | extracted leaves | A |
| Input capacitance, each pin | 1 MHz small-signal, pd low, clk held low (precharge) | 2.50 (ff) | 2.80 | 3.11 (ss) | pF | extracted bank | S |
| Input capacitance, each pin | the same, clk held high (evaluation) | 2.56 (ff) | 2.86 | 3.17 (ss) | pF | extracted bank | S |
| vdda current in power-down | clk running at 20 MHz, entered from conversion, 4.2 us after pd rises | 0.08 (ss) | 0.58 | 3.66 (ff) | nA | extracted leaves | A |
| vdda current in power-down | pd rising 12.5 ns into a high phase of clk and clk stopped high there, 4.2 us after pd rises | 1.32 (ss) | 1.54 | 3.44 (ff) | nA | extracted leaves | A |
| Sequencer leakage | routed netlist, typical Liberty | | 0.23 | | nW | flow | A |
| Comparator delay, clkc to latch output | 1 mV from the trip point, worst comparator and sign | | 5.84 | | ns | extracted leaves | A |
| Comparator delay, clkc to latch output | 0.1 mV from the trip point | | 6.95 | | ns | extracted leaves | A |
| Wake-up, pd falling to ready rising | released 1 ns after a falling clk edge | 349.37 (ff) | 349.49 | 349.78 (ss) | ns | extracted leaves | A |
| Wake-up, pd falling to ready rising | released 1 ns before a falling clk edge | 301.37 (ff) | 301.50 | 301.78 (ss) | ns | extracted leaves | A |
| Wrong codes after ready | eight clocks, input at +3.5 LSB, both releases | 0 | 0 | 0 | | extracted leaves | A |
| Tap common-mode error | before every decision from 200 ns to 1.95 us after en, worst tap pair | 4.80 (ss) | 6.62 | 8.99 (ff) | mV | extracted leaves | A |
| Tap difference error | the same decisions, worst tap pair | 0.00010 (ff) | 0.00025 | 0.0024 (ss) | LSB | extracted leaves | A |
| Highest node over vdda | every node of the bank, the latches and the clock driver, from en on | 68.5 (ss) | 73.5 | 74.0 (ff) | mV | extracted leaves | A |
| Lowest node under vssa | the same | 74.1 (ff) | 81.6 | 85.2 (ss) | mV | extracted leaves | A |
| Differential kickback on the pins | behind 1 kOhm, at the decision instant, from 1.5 us after en | 0.034 (ss) | 0.045 | 0.054 (ff) | LSB | extracted leaves | A |
| Bank energy per comparison | whole periods from 1.5 us after en | 306 (ss) | 429 | 592 (ff) | fJ | extracted leaves | A |
| Model parameter tcq, clk to the last code bit | nominal block simulation, half an LSB of overdrive | 3.22 (ff) | 4.28 | 6.57 (ss) | ns | extracted leaves | A |
| Model parameter twake, pd falling to settled taps | nominal block simulation | 94.5 (ff) | 115.6 | 143.8 (ss) | ns | extracted leaves | A |
| Sequencer bench failures | self-checking bench around the model | | 0 | | | RTL | A |
| Unknown outputs after reset | Icarus, d held unknown | | 0 | | | RTL | A |
| Setup slack of iwf_seq | slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty, 5% derate | 11.81 (slow) | | 11.99 (fast) | ns | flow | A |
| Hold slack of iwf_seq | the same | 0.28 (fast) | | 0.84 (slow) | ns | flow | A |
| Routing and antenna violations of iwf_seq | routed by the stock flow | | 0 | | | flow | A |
| Bank area | 217.4 um by 38.75 um | | 8424 | | um2 | layout | A |
| Extracted xa against xb, worst slice | | | 0.42 | | % | extraction | A |
| Extracted outp against outn, worst slice | | | 0.006 | | % | extraction | A |
| Extracted inp against inn coupling onto the tails, worst slice | | | 1.19 | | % | extraction | A |

| Run | What was run |
|---|---|
| A | the sign-off run of .ci/run (which runs `make test`) in a fresh clone of commit ca6a262, whose figures the README lists |
| S | `make source-impedance` on commit b75adef (the Source impedance record), extracted bank with the other blocks on their schematics |
| C | `make clock-stops` on commit 6d87896, whose circuit and bank layout equal those of run A (the Clock stops with pd low record), extracted bank with the other blocks on their schematics |

The mean and sigma of every comparator's offset over the 30 samples of run A are below. The means
are the trip points less their ideal thresholds (k - 4) LSB, found by the specification's search
from the precharged operating point, which ends within 2 mV of each. In steady conversion the trip points lie within 1/32 LSB of
their thresholds, and doc/steady_trips.rst sets both side by side.

| Corner | os1 | os2 | os3 | os4 | os5 | os6 | os7 |
|---|---|---|---|---|---|---|---|
| tt, mean / sigma (mV) | 10.3 / 10.07 | 5.3 / 11.02 | 0.9 / 11.16 | 0.4 / 8.64 | -2.0 / 10.02 | -4.9 / 8.53 | -7.3 / 11.13 |
| ss, mean / sigma (mV) | 9.1 / 10.00 | 4.7 / 11.08 | 0.1 / 10.75 | 0.5 / 8.30 | -1.5 / 9.67 | -4.3 / 8.51 | -6.4 / 10.98 |
| ff, mean / sigma (mV) | 11.3 / 9.98 | 6.5 / 10.75 | 2.1 / 11.67 | 1.3 / 8.41 | -1.9 / 9.25 | -6.1 / 8.37 | -7.5 / 10.94 |

The block shares add up to the total within 0.1%, which the sndr and power_alt benches check. The
second input makes every comparator, latch and decoder node change state at each conversion, and
the power_alt bench found no wrong code on it. Each is the power
drawn at a block's own vdda pin, so the clock driver's share includes the charging of the bank's
clock gates, and the ladder's share the charge that the comparators draw from the taps.

The power-down bench resolves about 1 nA, because the clock's displacement current leaves an
integration error of that size at its 0.5 ns step, so the tt and ss figures mean only that the
current is below about 1 nA there.

![Code transfer of the ramp bench at tt, ss and ff](transfer.png)

The code transfer is drawn from the ramp bench's decisions against the source voltage at each
decision, beside the ideal staircase.

![Offset of every comparator over 30 samples at three corners](offset.png)

Every plot of this datasheet was drawn by `make doc-figures` from the run folders of run A: the
code transfer, the offsets, the wake-up waveform and the spectra beside each other by
scripts/plot_datasheet.py, the codes and spectrum of the sndr bench by scripts/plot_sndr.py, and
the model's own plots by scripts/plot_model.py.

![Registered codes and spectrum of the sndr bench at tt](sndr_tt.png)

![The 128-point spectrum on transistors beside the model's, tt](spectrum_tt.png)

The model takes its trip points, its clock-to-code delay and its wake-up time from nominal block
simulations at the same corner, so the two spectra differ by the transistors' own dynamics (the
input network and the kickback during a sine), which the model leaves out. On this record the
model reads the transistors' 19.59 dB, and 2 of the 128 codes differ. Noise is not modelled,
because the transistor benches carry none.

![The model's 2048-point spectrum, 498.046875 kHz, bin 51, tt](model_spectrum_tt.png)

![DNL and INL of the model from the 4096-step ramp, tt](model_linearity_tt.png)

## Conversion timing

Both clk edges are used, so the duty cycle sets the time that the comparators have to decide.

| Event | What happens |
|---|---|
| clk rises | clkc rises, and the comparators integrate the input against their tap pairs for 1.8 to 3.3 ns (T of the noise estimate) and regenerate |
| 0.8 to 2.1 ns after clkc rises | clkcb falls and turns the latches of the comparators on (ff to ss, midpoints, clock_edges bench of the extracted driver in run A) |
| 5.84 ns after clkc rises | every latch output has settled, at ss and 1 mV from its trip point (6.95 ns at 0.1 mV) |
| clk falls | the comparators precharge, the SR latches hold, and iwf_seq registers d2..d0 into code2..code0 |

A conversion therefore takes half a clock period from the rising edge that decides to the falling
edge that registers it, and the code stays until the next falling edge. The macro has no
track-and-hold, so the decision takes the input over the integration time after clk rises, and
the input must not step during that window. The decoder's delay after the latches was not measured
apart. At 20 MHz the falling edge comes 25 ns after the rising one, and at 40 MHz 12.5 ns after it.

## Wake-up timing

| Event | What happens |
|---|---|
| pd falls | en rises and closes the ladder switch, clkc follows clk at once, and the taps start from vssa (t13 to t16) and vdda (t17 to t19) |
| first falling clk edges | iwf_seq registers codes from the first decision on, but they are wrong until the taps settle |
| two falling clk edges | the release of pd has passed the two-flop synchroniser |
| five more falling clk edges | ready rises |

ready rises on the seventh falling clk edge after pd falls, which is between six and seven clock
periods plus the flop's delay (300 to 350 ns at 20 MHz). The decision registered with ready is
taken at least 275 ns after release, when the taps have settled to the tap common-mode and
difference errors in the table. No wrong code was seen in the eight clocks after ready at any
corner.

![Wake-up from power-down at tt](wake_tt.png)

The waveform shows copy a of the wake bench, released 1 ns before a falling clk edge, with the
ready of copy b, released 1 ns after the same edge, one period later. It was drawn from the wake bench of run A at tt.

## Power-down behaviour

While pd is high, iwf_clkdrv holds clkc low and clkcb high whatever clk does, so every comparator
rests in its precharge with its tail and latch supply off. pd clears the driver's clock gate at
once, and the gate is set again only while clk is low, so a release during a high phase of clk
starts no short clkc pulse. en is low, so the ladder switch is open, the lower half of the string
rests at vssa and the upper half at vdda, and no string current flows. code2..code0 and ready are
held at 0. clk may keep running or stop at either level. The power-down current was measured
after the macro had converted, with clk running at 20 MHz and pd rising once while clk was high
and once while it was low, and again with pd rising 12.5 ns into a high phase of clk and clk
stopped high from then on. Each was read 4.2 us after pd rose. Until
then the tap capacitors discharge through the two halves of the string, with a time constant of
0.36 us at ss, and the vdda current falls from microamps. The SR latches keep their last decision
through power-down.

The sequencer's leakage in the table holds with clk stopped. With clk running, pd holds the
sequencer's flops in reset but their clock nodes still toggle, so vccd also carries the sequencer's
clock power, which the table does not give.

## Integration notes

- The input common mode must lie between vdda/2 - 25 mV and vdda/2 + 50 mV, the range over which
  every trip point stays within 0.5 LSB at tt, ss and ff (doc/cm_range.rst, `make cm-sweep` in
  25 mV steps from -75 to +75 mV, extracted bank). ss sets both edges.
- Every figure of the table was simulated with 1 kOhm in series with each pin. Each pin carries
  2.5 pF of cap_mim_m3_1 to vssa inside the macro, which holds the kickback of the seven
  comparators under LSB/16 at the decision instant, and about 0.3 pF of gates and wiring. With the
  input stepping by at most 1 LSB between conversions, every code was right behind up to 5 kOhm at
  every corner (run S). Larger steps need a lower source impedance, because the macro has no
  track-and-hold and the pins settle with a time constant of about 14 ns behind 5 kOhm, against the
  24 ns from a step to the decision that reads it. Behind 5 kOhm the first code after a full-scale
  step was wrong, while behind 1 kOhm every code after it was right. Behind 10 kOhm the time
  constant is about 30 ns, so at ss the first code after a 1 LSB step can be wrong too.
- A high-impedance sensor is connected with an outside capacitor from each pin to vssa. With
  22 pF on each pin behind 1 or 10 kOhm, the kick left at the decision was at most 0.006 LSB and
  every code was right at every corner (run S). Without it, behind 10 kOhm at ff, a held input
  0.06 LSB below comparator 7's threshold was read wrong at all ten decisions, because the kick
  of earlier decisions piles up on the pins (0.019 LSB left before each decision). The outside
  capacitor slows the input in proportion, so it suits a signal that moves slowly against the clock.
- clk may stop only while pd is high (run C). A stop with pd high ends with the wake-up, whose
  rows cover every corner.
- pd must be high while vccd ramps, because pd is the only reset of the sequencer's flops. code
  and ready are then 0 until pd is released.
- Codes are valid only while ready is high. The sequencer registers a code on every falling edge
  after release, before the taps have settled.
- vdda and vccd are separate supplies so that their currents can be measured apart. Every bench
  ties vssa and vssd together and vccd to the voltage of vdda.
- Every bench drove clk with a 50% duty cycle and 200 ps edges from a kit buffer. A shorter high
  phase leaves less time for the decision and a shorter low phase less time for the precharge,
  and neither was characterised.

## Drawn leaves

Every analog leaf is drawn by a Magic script from the kit's device generators at fixed coordinates,
passes the kit's KLayout DRC deck and Magic's full rules with no error, and matches its schematic
in netgen, and every converter row above simulates its extracted netlist (capacitance only). The
latches, the decoder's multiplexers and the clock driver are row cells of one height, which abut in
one row along the bank's output edge. The decoder's d2 buffer and the sequencer are not drawn, and
the macro is not assembled yet, so its area is not known.

| Leaf | Drawing | Size | Area (um2) |
|---|---|---|---|
| iwf_bank | seven comparator slices of one pitch between dummy lanes, each comparator's input units in common centroid in two rows, each slice mirror-symmetric about its axis | 217.4 um by 38.75 um | 8424 |
| iwf_ladder | 32 res_high_po segments and four dummies in one row, the power-down switch in an isolated p-well over deep n-well in the middle, the tap capacitors over the string in tap order | 247.2 um by 36.3 um | 8964 |
| iwf_cin | four 25 um MIM plates in a 2 by 2 common centroid | 62.7 um by 59.8 um | 3751 |
| iwf_clkdrv | row cell, the clock gate and the clkc buffer, then the latch-supply clock's delay, NOR gate and buffer | 30.9 um by 12.4 um | 383 |
| iwf_srl | row cell, the two NOR gates mirror images | 10.6 um by 12.4 um | 131 |
| iwf_mux2 | row cell | 9.2 um by 12.4 um | 114 |

Each leaf has one row of its own on its extracted netlist, with the load that it drives in the
macro, in run A.

| Leaf | Parameter | Conditions | Min | Typ | Max | Limit | Unit |
|---|---|---|---|---|---|---|---|
| iwf_ladder | Settling of every tap to LSB/16 of its final value after en rises | under the bank's gates, clocked at 20 MS/s, inputs at mid-scale | 92.3 (ff) | 123.3 | 160.5 (ss) | 200 | ns |
| iwf_cin | Mismatch of the two pins' capacitance | 1 MHz small-signal, the other pin held | 0.0026 (ss) | 0.0029 | 0.0033 (ff) | 0.5 | % |
| iwf_clkdrv | Slowest 10 to 90% edge of clkc and clkcb | into the bank's clock gates and the clocks' wire estimate | 145.0 (ff) | 155.0 | 180.1 (ss) | 200 | ps |
| iwf_srl | Set and reset delay, s or r to q or qb | 300 ps input edges, th loaded by a multiplexer input and its wire estimate | | | 0.525 (ss) | 1 | ns |
| iwf_mux2 | Delay from a, b or s to y, worst arc | 800 ps input ramps, y loaded by a multiplexer's select and its wire estimate | | | 0.722 (ss) | 0.8 | ns |

![The drawn bank](iwf_bank.png)

![The other drawn leaves, from the left: iwf_ladder, iwf_cin, iwf_clkdrv, iwf_srl and iwf_mux2](iwf_leaves.png)

## Estimates and rows that do not apply

The comparator noise is an estimate. ngspice has no periodic noise analysis and its devices make
no noise in transient, so the noise bench takes the integration time and the operating point of
each comparator's first stage from a short transient, runs a .noise of the first stage at that
operating point, and weights the input-referred density by the integration's response, whose noise
bandwidth is 1/(2T). Every corner lies a factor of five below the architecture's budget of LSB/20.
The method and the figures of every comparator are in the Noise estimate document. The tap noise
is a plain .noise of the ladder, which is not clocked, and agrees with kT/C of the tap's capacitance.

The macro has no feedback amplifier, so no stability row applies, and it has no self-biased block,
because the ladder is passive and the comparators are dynamic. Its start-up is the wake-up from
power-down, which the wake rows cover at every corner.

The following were not measured or not met:

- Outside CI, every row of codes, wake, steady and delay met its limit at all eight crossings
  of the specification's ranges except the energy (`make crossings` on commit 919650c, extracted
  leaves). The power-down current read at most 4.2 nA at six crossings, and at ss_1v62_70C and
  ss_1v98_0C it still fell across the bench's window by more than a quarter of its reading
  (1.39 and 0.79 nA), so the bench gave no figure there.
- The bank's energy per comparison is 429 fJ at tt against the budget of 250 fJ, and the outer
  trip points move 0.281 LSB at ss for 25 mV of input common mode against 0.25 LSB. Both rows
  stay open after the attempts recorded in the design notes (Comparator).
- The offset sigma of comparators 1 (10.07 mV at tt), 2 (10.75 to 11.08 mV), 3 (10.75 to
  11.67 mV), 5 (10.02 mV at tt) and 7 (10.94 to 11.13 mV) exceeds the architecture's aim of 10 mV
  on the extracted leaves, though every sigma meets the specification's 15 mV.
