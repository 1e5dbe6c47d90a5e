Design review
=============

The plan was reviewed against the requirements before design work started, by working concrete
cases through it at the worst corner. A second reading of the plan and the requirements added row
9. The review of the drawn bank's plan added rows 10 to 12, and a review of the first landing's
netlists, benches and waveforms the repairs in rows 13 to 17. A review of the finished design in
long conversion, at cases that no bench covered, added rows 18 to 23, and a review of that work's
landing (a fresh-clone CI run and whole-IP runs at cases that no bench covered) rows 24 to 30.
Drawing the remaining leaves added rows 31 to 34, a clock stopped in power-down row 35, and the power with the code changing at every conversion row 36. The fix of each finding is in the
architecture or the project, and the fifth column names the bench, test or run that covers it. The
status column says what that bench showed in the sign-off run recorded in the README (every analog
leaf extracted), or that it does not cover the finding yet.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 22 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - Power-down switch at the bottom of the string: every tap floats to vdda, the tap cluster's
       common mode is still 80 to 150 mV high 275 ns after release at ss, and comparator 7 trips
       near 4 LSB, so a +3.5 LSB input reads code 6 in the wake bench.
     - serious
     - The switch splits the string between t16 and t17, so each tap pair keeps its common mode at
       vdda/2 in power-down. It sits in an isolated p-well with its body at its source.
     - wake and wake_code rows at every corner, release 1 ns before and 1 ns after a falling clk
       edge; ladder_cm and ladder_settle rows of the steady bench, read before every decision from
       200 ns after en.
     - met: ready after 349.8 ns at worst, no wrong code, and 8.99 mV of tap common-mode error at
       ff in steady conversion
   * - 2
     - Kickback of seven comparators on each signal pin through 1 kOhm droops the differential
       input by 0.1 V while the first stage integrates, so codes 0 and 7 go missing and SNDR falls.
     - serious
     - 2.5 pF of cap_mim_m3_1 from each input to vssa inside iwf_adc, and kick cancellation in
       every comparator (row 22).
     - convert, missing_codes and dnl rows at every corner; trip_points, gain_error and kickback
       rows in steady conversion.
     - met: no wrong or missing code at any corner, and a gain error of 1.04% at worst (ff)
   * - 3
     - pd high from power-up leaves every SR latch symmetric, the operating point converges to the
       NOR switching point, and the latches draw microamps at ff.
     - serious
     - The pd bench converts first and enters power-down once with clk high and once with clk low,
       averages over ten whole periods from 3.6 us after pd rises (row 28), and fails when a latch
       or decoder node sits between 10% and 90% of vdda.
     - ipd row at every corner (pd bench, copies a and b).
     - met: 3.66 nA at ff, 1.98 V, 70 C, with no latch or decoder node in the middle band
   * - 4
     - A measure that finds no crossing keeps its old value in ngspice, so a search can run on a
       stale decision.
     - serious
     - A decision counts only when outp and outn stand at opposite rails before clkc falls. The
       search reads the last point of each fresh run and checks the run's end time, the step
       arithmetic and the decision again in Python.
     - tests/test_search.py (missing, garbled, repeated, stale and no-decision steps).
     - covered
   * - 5
     - With pd clearing only ready, the code registers copy an unknown d in power-down.
     - moderate
     - pd clears code and ready asynchronously.
     - logic_reset row (Icarus reset test with d unknown).
     - met: no unknown output (RTL in Icarus)
   * - 6
     - At 1 mV both double-tail outputs rise together before the latch separates them, so a bench
       timing the first 50% crossing times the common-mode rise and can accept a wrong decision.
     - moderate
     - tcq runs from clkc at 50% to the SR latch output at 50% towards the right value, after a
       first decision that sets the latch the other way. A wrong decision fails the bench.
     - delay row at 1 mV, tcq_100uv_ns at 0.1 mV; tests/test_search.py wrong-way and no-move cases.
     - covered
   * - 7
     - Thirty samples at three corners, with a process for every step, would take longer than CI.
     - moderate
     - Each sample's whole search runs in one ngspice process, six steps down to 1 mV on the front
       end of the macro, and the searches and the ramp leave the sequencer out.
     - time of every bench and sample logged in doc/ci_time.rst.
     - met: one sample's search takes 20 to 37 s on the extracted bank, and the whole of .ci/run
       17 minutes of wall time and 95 CPU minutes on 8 cores
   * - 8
     - Nine falling-edge flops at 20 MHz take about 10 uW, twice the first sequencer budget.
     - moderate
     - The sequencer's share is 10 uW. The sndr bench prints power_vdda_uw and power_vccd_uw.
     - power row (sndr bench).
     - met: 129.0 uW at tt, of which 3.4 uW on vccd
   * - 9
     - The offset and delay limits hold on the extracted bank, but both benches run on the
       schematic bank. Layout wiring that moves the delay from 9 ns to 11 ns would pass unseen.
     - serious
     - The bank is drawn, and both benches run on its extracted netlist in a configuration of kind
       analog with DRC, LVS and these rows, failing when that netlist is missing or older than the
       layout.
     - offset and delay rows on the extracted bank.
     - met: the bank is listed with its layout in signoff/iwf.toml, so every row simulates the
       netlist that signoff extracts from build/layout/iwf_bank.gds in that run, and a missing
       layout fails it. signoff/iwf_bank.toml adds DRC, LVS and the delay of the bank alone.
   * - 10
     - The 0.7/3 um inputs cannot be drawn as two common-centroid units, because 0.35 um is under
       the 0.42 um least width, and 0.84 um units leave LVS 20% off the schematic.
     - serious
     - Each input device is two instances of exactly the drawn unit (0.6/3 um) in the schematic.
     - DRC and LVS of signoff/iwf_bank.toml; the offset and delay rows on the schematic first.
     - met: no DRC error in the KLayout deck or Magic's rules, and an LVS match
   * - 11
     - A quad ABCD over DCBA maps inp onto refn under the slice mirror, so xa carries about 15%
       more capacitance than xb and every threshold moves by about 50 mV at ss.
     - serious
     - Tail A xa D tail C xb B tail over tail B xb C tail D xa A tail, which maps xa onto xb.
     - bank_xab_match and bank_out_match rows (extracted, under 2%); the mean of os1 to os7 at ss
       on the extracted bank; convert and wake_code rows at every corner.
     - met: 0.42% on xa and xb and 0.006% on outp and outn in the worst slice, and no wrong code
   * - 12
     - The worst offset sigma of 13.2 mV on 30 samples is one standard error from the limit, so a
       new draw of the extracted bank passes 15 mV with about 14% probability.
     - serious
     - A larger input area and a smaller share from the second stage and latch, aiming at 10 mV on
       30 samples of the extracted bank; a 100-sample run at ss outside CI.
     - offset rows on the extracted bank; `make offset-ss100` (doc/offset_ss100.rst).
     - open as a budget: 11.7 mV worst (comparator 3 at ff), under the 15 mV limit and over the
       10 mV aim, after the sizings recorded in doc/design_notes.rst; the 100-sample record
       (doc/offset_ss100.rst) belongs to the comparator before the split tails and was not rerun
   * - 13
     - The wake bench releases pd 1 ns before a falling clk edge, the synchroniser's best phase,
       and reads 301.5 ns. Released 1 ns after one, ready comes 48 ns later.
     - moderate
     - Two copies in one deck, one released at each phase; the bench prints the later ready time
       and the sum of the wrong codes.
     - wake and wake_code rows at every corner; tests/test_post.py (both orders).
     - met: 349.8 ns at ss, no wrong code
   * - 14
     - iwf_cmp, iwf_srl, iwf_mux2 and iwf_clkdrv are grids of devices with net labels and no
       wires, so they cannot be read as circuits.
     - moderate
     - Each is drawn with wires, stacks as they conduct, vdda at the top and vssa at the bottom,
       with labels only at ports and where a wire would cross the sheet. The two generators are
       removed.
     - Netlists compared device by device before and after the drawing (sizes, junction areas,
       connections through the instance names), and netgen matching the three logic cells.
     - met: the same devices and connections in every cell
   * - 15
     - The ladder bench loads each tap with seven 2/0.5 um gates, a size that the comparator no
       longer has, and none of them switches.
     - moderate
     - The steady bench carries the real bank with its clock driver and latches, on its extracted
       netlist, and reads the taps before every decision from 200 ns after en (row 19).
     - ladder_cm and ladder_settle rows at every corner.
     - met: 8.98 mV and 0.0024 LSB at worst
   * - 16
     - The pd bench reads -0.35 nA at tt, so either a current flows back into vdda or the reading
       is not resolved.
     - minor
     - Analysed: the macro leaks about 1.1 nA at tt with the clock stopped high or low, and the
       shortfall with the clock running is the integration error of its displacement current at
       the 0.5 ns step, about 1 nA.
     - Runs of the pd deck with the clock stopped and at a 0.1 ns step (doc/design_notes.rst).
     - covered: the README gives the bench's resolution beside the figure
   * - 17
     - The stems of doc/sndr_tt.png start at 0 dB and run down, so every bin looks full.
     - minor
     - The stems rise from the floor of the axis.
     - scripts/plot_sndr.py, looked at after `make doc-figures`.
     - met
   * - 18
     - In steady conversion xa and xb rise about 0.5 V over vdda at every decision at ff (0.99 V on
       the schematic at the first decision), because the input channels draw charge from them
       after the reset devices have let go.
     - serious
     - Split tails and four 0.6/1.5 um compensation units, one from each of xa and xb to each
       tail, which give the charge back as the tails fall. The latch was resized for the offset
       that this costs. The variants are in doc/design_notes.rst.
     - soa_over and soa_under rows of the steady bench at every corner (every node of the bank,
       the latches and the clock driver, from en on).
     - met: 74.0 mV over vdda (op6, ff) and 85.2 mV under vssa (the clock driver's s, ss) at worst, after the latch and clock-driver fixes and a shield between clkc and clkcb
   * - 19
     - The tap common mode was read during its rise, and in steady conversion it settles at 13.3
       mV at ff against 10 mV, from the reference pairs' kick at every clkc edge.
     - serious
     - Tap capacitors of 1.6 pF (28 x 28 um), with the wake rows rerun.
     - ladder_cm and ladder_settle rows of the steady bench, read before every decision from 200
       ns to 1.95 us after en, at every corner; wake and wake_code rows.
     - met: 8.99 mV at ff and 0.0024 LSB at ss at worst; ready after 349.8 ns at ss with no wrong code
   * - 20
     - The offset search starts from an operating point that conversion never reaches. In
       conversion comparators 1 and 7 trip about twice as far out, a gain error of about 5%, and
       the model's trip points are 8 to 10 mV off.
     - serious
     - The ramp starts 1.5 us after en with the input changing at every clock across the full
       scale before it, and prints every trip point and the gain error. The model takes its trip
       points from fine ramps in the same state. The offset rows keep the specification's search.
     - trip_points and gain_error rows of the ramp bench at every corner; model_code_differences
       row at tt; offset means beside the trip points in doc/steady_trips.rst.
     - met: every trip point within 1/32 LSB and a gain error of 1.04% at worst (ff); 2 of 128 codes differ from the model at tt, on the steepest part of the sine
   * - 21
     - A 50 mV shift of the input common mode moves the outer trip points by up to 0.69 LSB, and
       the datasheet gives no range.
     - serious
     - Split tails, so that each tail carries a signal pair and a reference pair of opposite
       sides. The datasheet states the common-mode range from a recorded sweep.
     - cm_shift row of the cm bench at every corner; `make cm-sweep` (doc/cm_range.rst).
     - open: 0.281 LSB at ss against 0.25 (0.188 at tt, 0.156 at ff), in signoff/pending after the attempts in doc/design_notes.rst
   * - 22
     - Kickback (16.0 mV at ff against LSB/16), energy (484 fJ against 250 fJ) and overshoot
       budgets were not measured.
     - moderate
     - Two kick-cancellation units a pin in every comparator, input plates of 2.5 pF a pin, and a
       latch supply switch of 0.42/0.3 um.
     - kickback row at every corner and energy row at tt (steady bench).
     - kickback met: 0.054 LSB at ff at worst; energy open: 429 fJ at tt, in signoff/pending after the attempts in doc/design_notes.rst
   * - 23
     - The extracted inn-to-tail capacitance was 0.647 fF against 0.335 fF for inp in every slice.
     - moderate
     - The gate tracks run refp, inn, inp, refn from the lower input row up, so that inp and inn
       lie symmetrically between the rows.
     - bank_tail_match row (extracted).
     - met: 1.19% in the worst slice (comparator 7)
   * - 24
     - The comparator had become a hand-written SPICE file when its first stage was redesigned,
       while every leaf cell is drawn in xschem and the bank is drawn from it.
     - moderate
     - xschem/iwf_cmp.sch and its symbol are drawn again with wires, the devices in signal order
       and the reason for each size beside it. The Makefile netlists it like the other leaves, and
       the bank's LVS reference and every bench take it from there.
     - LVS of the bank against spice/iwf_bank.spice over the xschem netlist of iwf_cmp, in the
       sign-off run of signoff/iwf_bank.toml.
     - met: the bank matches its schematic in netgen, with iwf_cmp netlisted from
       xschem/iwf_cmp.sch, and spice/iwf_cmp.spice is gone
   * - 25
     - The noise bench's check of its held operating point failed at tt and ff by 10 to 14 mV, so
       the met rows cmp_noise and tap_noise_ratio stood in signoff/pending there.
     - moderate
     - A current source on each tail is stepped until the held tail sits at its voltage in the
       transient, and a gap over 10 mV still fails. Both rows left signoff/pending.
     - cmp_noise and tap_noise_ratio rows at every corner (noise bench).
     - met and gating at every corner: 0.0074 LSB at worst (ff) and a ratio of 0.969 to 0.977
   * - 26
     - .ci/run of commit 1000213 took 237 CPU minutes and 52 minutes of wall time on 8 cores, past
       the 120 minutes in which a run must end on a 2-core machine.
     - serious
     - The bank's port fault fails convert_tt, one codes run at tt, instead of rerunning the model
       at every corner. The searches end at the decision, the offset search takes five steps, and
       the model and cm benches ramp over narrower windows with further windows beyond. Every
       method and sample count is kept (doc/design_notes.rst, Benches).
     - /usr/bin/time around .ci/run in a fresh clone, and doc/ci_time.rst from the last such run.
     - open: 255 CPU minutes and 37.3 minutes of wall time on 8 cores in the run of the README
       (293 and 318 in two later runs with the same figures), and 237 CPU minutes held to four
       cores, so about two hours on 2 cores, on a day on which the codes bench at tt alone took
       156 CPU s against 95 to 120 s before, against 150 and 25
   * - 27
     - Behind 10 kOhm at ss the code-centre staircase read the first clock after two of its 1 LSB
       steps wrong, because each pin now carries 2.5 pF.
     - moderate
     - The datasheet gives the pins' capacitance, 5 kOhm as the largest source impedance with
       every code right at 20 MS/s for steps of at most 1 LSB, and an outside capacitor on each pin for a high-impedance
       sensor, with the kick that it leaves.
     - `make source-impedance` at tt, ss and ff (doc/source_impedance.rst).
     - covered: every code right up to 5 kOhm on 1 LSB steps at every corner and 2 of 30 wrong behind 10 kOhm at
       ss; 2.80 to 2.86 pF a pin at tt; with 22 pF outside a kick of 0.006 LSB at worst (commit
       b75adef)
   * - 28
     - The pd bench read the current while the taps still discharged through the string, with a
       time constant of 0.34 us at ss, so ipd read 21.1 nA at ss.
     - serious
     - The window starts 3.6 us after pd rises, 10.6 time constants at ss, and the bench fails
       when the current of the window's second half lies more than a quarter of the reading (at
       least 1 nA) under its first half's. The cause is in doc/design_notes.rst.
     - ipd row at every corner (pd bench).
     - met: 3.66 nA at ff at worst (0.58 nA at tt, 0.08 nA at ss), with the second half of
       the window at most 0.10 nA under the first, once the window starts 4.2 us after pd
   * - 29
     - With pd low and clk held high for 1.5 us at ff, the worst tap pair sat 17.9 mV from vdda/2
       at the first decision after the restart and 10.8 mV nine decisions later.
     - moderate
     - The datasheet allows the clock to stop only while pd is high, for the reasons in
       doc/design_notes.rst (Ladder). A stop with pd high ends with the wake-up, which the wake
       rows cover.
     - `make clock-stops` at tt, ss and ff (doc/clock_stops.rst).
     - covered: 13.2, 9.4 and 17.8 mV at the first decision at tt, ss and ff, and over 10 mV for all
       ten decisions at ff, with no wrong code (commit 6d87896)
   * - 30
     - With pd low and clk held low for 1.5 us at ff, lt decayed from 0.31 to 0.095 V, and the
       first decision put comparator 7 high 0.06 LSB under its threshold.
     - moderate
     - The same condition in the datasheet, with the reasons in doc/design_notes.rst
       (Comparator).
     - `make clock-stops`, the input 0.06 LSB under comparator 7's threshold (doc/clock_stops.rst).
     - covered: the first decision read code 7 at tt and ff and every later one code 6 (commit
       6d87896)
   * - 31
     - The drawn ladder's switch sits in an isolated p-well over deep n-well, whose junctions leak
       into t16 and vdda in power-down, and the kit's Magic extraction gives their capacitance only.
       The kit's p-well junction model, placed beside the extracted ladder, pulled t16 from 0.90 to
       0.70 V in a transient, and the codes run at tt read 16 wrong codes.
     - moderate
     - The junctions stay out of every simulation, and their leakage is estimated from the kit's
       models at the operating point (about 13 pA at ff) in doc/design_notes.rst (Leaf layouts).
     - signoff/pending (iwf_ladder_wells), with the estimate.
     - open: the estimate stands in, 0.4% of the power-down current at ff
   * - 32
     - Magic's extraction of the kit adds about 55 fF between metal4 and metal3 inside each 25 um
       MIM plate, which the plate's model already holds, so each input pin reads about 4.5% more
       capacitance, and the tap capacitors the same share.
     - minor
     - Left in, because it makes the kick and settling figures pessimistic and moves both pins
       alike (doc/design_notes.rst, Leaf layouts).
     - The pin_match row of signoff/iwf_cin.toml (both pins alike), and every converter row on the
       extracted leaves.
     - covered: see the README's Results
   * - 33
     - The drawn leaves replace their schematics in every converter row, so the wiring inside the
       ladder (tap rails up to 230 um long), the latches and the clock driver could move the tap
       common mode, the node extremes, the wake-up and the delay.
     - moderate
     - Each leaf is listed with its layout in signoff/iwf.toml, and each has its own configuration
       with one row on its extracted netlist.
     - Every transistor row of signoff/iwf.toml, and the rows of signoff/iwf_ladder.toml,
       iwf_cin.toml, iwf_srl.toml, iwf_mux2.toml and iwf_clkdrv.toml.
     - covered: see the README's Results
   * - 34
     - In the latch's own delay bench at ss, with 300 ps edges on s and r, q and qb of the
       extracted iwf_srl fell to 106 mV under vssa, beyond the 100 mV of the safe-operating-area
       budget (80 mV on its schematic), because q is held by no device for a moment while qb falls
       and couples down through the gate capacitances and 0.78 fF of extracted q to qb coupling.
     - moderate
     - Judged where the latch works, in steady conversion behind the comparators, whose outputs
       move more slowly than the bench's edges.
     - soa_under row of the steady bench at every corner, every latch node included, on the
       extracted leaves.
     - covered: in steady conversion at ss the lowest latch node is 65.5 mV under vssa (th4,
       from 1.5 us after en, read from the steady bench's rawfile), and the lowest node of all
       85.2 mV (the clock driver's s, at wake-up), in the CI run of commit ca6a262
   * - 35
     - pd rising in a high phase of a clk that then stopped left clkc high: 617 nA at ff (pd_stop,
       extracted leaves).
     - serious
     - pd clears the clock gate at once.
     - ipd_clk_stopped_high row at every corner.
     - met: see the README's Results
   * - 36
     - The whole IP drew 156.5 uW at tt with the code changing at every conversion (power_alt,
       extracted leaves).
     - serious
     - clkcb falls about 1 ns after clkc rises.
     - power_alternating row at tt.
     - met: see the README's Results
