Design notes
============

Each entry is a failure met while designing a block, with its cause and the fix. Figures come from
scratch decks at the block level on the schematic, at the corner named, unless another run is
named.

Comparator
----------

Offset too large with the first sizing
   Inputs of 2/1 um, a 1/0.15 latch tail and 1/0.15 reset devices gave about 15 mV of offset on
   two seeds at tt. Moving one gate at a time by 10 mV showed that the latch PMOS referred
   0.69 mV per mV to the input, as much as the input pairs. Stronger reset devices (2/0.15) and a
   stronger latch tail (2/0.3) brought that to 0.29, and the pooled sigma over 20 seeds to 10.5 mV.
   This is under the specification's 15 mV but over the 8 mV budget.

Kickback of 12 to 13 mV on the inputs
   With 2/1 um inputs the gate charge that leaves as the common source falls reached 12 to 13 mV
   at the pins at tt, behind 1 kOhm and 2 pF. Narrow, long inputs of the same area (0.7/3 um)
   slow the first stage, so the source recovers part of the charge before the decision. The pins
   still see 8.7 mV at tt and 12.4 mV at ff 1.98 V 0 C, over the LSB/16 budget.

Energy of 788 fJ per comparison
   Reset devices of 3/0.15 and a 4/0.15 latch tail drew crowbar current against each other while
   the first-stage nodes fell. Smaller tails brought it to 312 fJ at 1.8 V, still over 250 fJ.

Leakage of 34 nA at ff 1.98 V 70 C
   The 4/0.15 latch tail leaked with clkcb high. An L of 0.3 um on both tails gives 27 pA.

PMOS drain and source swapped
   The first typed schematic had the PMOS pins the wrong way round, because the kit's pfet symbol
   has its source on top. The schematic is now drawn with the source of every pfet towards vdda.

Input devices narrower than the drawn unit
   The 0.7/3 um inputs could not be drawn as the two units of a common-centroid quad, because half
   of 0.7 um is under the least width of 0.42 um, and wider units would have left the extracted
   netlist 20% off the schematic. Each input is now two instances of exactly the drawn unit, so
   the schematic and the quad compare one to one.

Offset of 13.2 mV at ss
   Moving one gate at a time by 10 mV in a scratch deck of one comparator, and weighting each
   device by the kit's threshold mismatch, gave 10.7 mV for comparator 1 at ss, of which the
   inputs carried 8.7 mV. At the outer comparators the input on the higher gate weighs about
   1.6 mV per mV, so the inputs count for more there than at comparator 4. Note that the kit
   scales the threshold mismatch of nfet_01v8 with 1/L and 1/W, by 1.8 at 2/0.15 um, so each
   reset device carried 3.3 mV rather than the 1.8 mV that the area alone gives. These estimates
   agree with the sign-off runs within their sampling error.

No decision 9 ns after clk with units of 0.42/6 um
   Units of 0.42/6 um (5.0 um2 a device), a latch tail of two 0.5/0.3 um units and 2/0.3 um latch
   loads brought the estimate to 7.4 mV, but the offset run at ss (30 samples, schematic) left 5
   samples undecided at the read, with both outputs between the rails. The first stage (W/L of
   0.07) and the long latch loads needed 6.7 ns to resolve 0.1 mV at ss in the scratch deck.
   Note that the inputs draw about 40% of their channel charge from xa and xb when the tail falls,
   which lifts those nodes to about 2.6 V at ss before they discharge, and the lift grows with the
   input area. Units of 0.84/3 um keep the area, and with latch loads of 3/0.15 um, a latch tail
   of two 1.5/0.3 um units and reset devices of 3/0.15 um a decision at 0.1 mV takes 2.3 ns at ss
   (2.7 ns with the former sizing). The estimate is then 7.1 mV for comparator 1 at ss and 7.2 mV
   at ff.

Energy of 489 fJ and kickback of 20 mV
   The larger inputs and the stronger latch raise the energy per comparison to 489 fJ at tt in the
   scratch deck (327 fJ there with the former sizing), most of it crowbar current while the first
   stage falls. The differential kickback at the decision instant rises from 9.0 to 20.1 mV at tt
   and to 26.0 mV at ff, read on iwf_adc with its clock driver, ladder and latches, 1 kOhm
   on each pin, and the input at comparator 7's trip point. Kickback grows with the input area
   while the offset falls only with its square root, so both budgets stay open at this sizing.
   The kickback shows as the gain error that the offset bench prints.

Offset with units of 0.84/3 um
   The offset bench gave the sigmas below, in mV, over 30 fixed-seed samples on the schematic
   (``signoff sim signoff/iwf.toml offset --corner CORNER --samples 30``). At ss one sample gave
   no value, for the reason in the next entry, so that row is over the other 29.

   ===========  =====  =====  =====  =====  =====  =====  =====
   Corner       os1    os2    os3    os4    os5    os6    os7
   ===========  =====  =====  =====  =====  =====  =====  =====
   tt_1v80_27C  7.91   6.29   6.08   6.61   7.58   7.21   9.05
   ss_1v62_0C   8.18   6.29   5.52   5.95   7.22   6.85   8.92
   ff_1v98_70C  8.09   6.68   6.56   7.31   7.88   7.71   9.40
   ===========  =====  =====  =====  =====  =====  =====  =====

   Every figure is under 10 mV, but comparator 7 stays above the 8.5 mV aimed at for extraction.
   The mean gain error is 4.8% at tt, 4.3% at ss and 5.4% at ff (2.0% with the former sizing),
   which moves comparators 1 and 7 outward by 15 to 22 mV on average. The delay bench reads
   2.04 ns at 1 mV and 2.51 ns at 0.1 mV at ss. The codes bench has no wrong code at any of the
   three corners, the power-down current is 3.7 nA at ff, and the wake bench is ready after
   301.3 to 301.5 ns with no wrong code at every corner.

Power of 146 uW and tap kickback with 0.84/3 um units
   On the extracted bank the 0.84/3 um quad gave the best offset so far, 10.4 mV for comparator 1
   at ss and at most 9.8 mV for the others (signoff run of signoff/iwf.toml, 30 samples), but the
   whole IP drew 146.3 uW at tt against the specification's 150 uW, and the worst tap pair's
   common mode sat 11.2 mV from vdda/2 at the decision instant at ff, over the ladder's 10 mV.
   The 3/0.15 um latch loads and the two 1.5/0.3 um latch tail units drew most of the extra
   power as crowbar current while xa and xb fell, and the quad's 5 um2 a device kicked the taps
   by its channel charge at every edge. Variants were run on the schematic (signoff sim offset at
   ss_1v62_0C with 30 samples, sndr at tt_1v80_27C, ladder at ff_1v98_70C):

   ==========================================  =============  =============  ========  =======
   Quad unit, latch load, latch tail            os1 (mV)       os7 (mV)       ladder    power
   ==========================================  =============  =============  ========  =======
   0.84/3, 3/0.15, 2 x 1.5/0.3                  8.18           8.92           11.5 mV   146 uW
   0.84/3, 2/0.15, 2 x 1.0/0.3                  9.10           9.29           11.5 mV
   0.7/3, 2/0.15, 2 x 1.0/0.3                   9.79 (15)      8.97 (15)      9.7 mV
   0.6/3, 2/0.15, 2 x 1.0/0.3                   9.88           10.67          8.4 mV    99 uW
   0.6/3 with 2/0.3 reset devices               10.92          11.13          8.4 mV    100 uW
   0.5/3, 2/0.3 reset devices                   11.23          11.62          7.0 mV    99 uW
   ==========================================  =============  =============  ========  =======

   The first row's offset run had 29 samples and the 0.7/3 row's 15. The tap kick grows with the
   quad's area while the offset falls only with its square root, and the ladder row has 10 mV, so
   the quad is now 0.6/3 um a unit with 2/0.15 um latch loads and two 1.0/0.3 um tail units. Longer
   reset devices (2/0.3 um) loaded xa and xb and made the offset worse. This is the third sizing
   tried for the 10 mV offset aim, after 0.42/6 um (too slow) and 0.84/3 um (over the power and
   ladder limits), and its extracted figures are in the README.

Runt clock pulse after the operating point
   In sample 9 of the offset run at ss one search step read both outputs of comparator 1 low. The
   gate latch of iwf_clkdrv (g and gb) had converged to its metastable point in the operating
   point (g at 0.75 V, gb at 0.78 V) and resolved low 5 ns later, so clkc fell 3 ns after it rose
   and the precharge cleared the decision before the read. The comparator is not involved. The
   searches start every step from an operating point with pd low, which a real release never
   leaves, so their decks now give the operating point a nodeset of g at vdd and gb at 0, the
   state that the latch holds after a release. The final operating point is still solved with
   every device in place.

xa and xb up to 0.99 V over vdda in steady conversion
   When the tails fall at the start of evaluation, the input channels form and take part of their
   charge from xa and xb, after the reset devices have let go. In the steady bench
   (``signoff sim signoff/iwf.toml steady --schematic`` on 2026-12-25) xb of comparator 7 rose
   987 mV over vdda at ff and 527 mV at tt, against 100 mV. Shorter input units lift the nodes less
   but need the same area for offset. The variants below were run on the same day. The node
   figure is the highest first-stage node over vdda at ff in the steady bench on the schematic, or
   in a scratch deck of one comparator on ideal clocks where marked.
   The offset is the sigma at ss, either from a scratch deck of one comparator with the inputs on
   ideal sources and 20 seeds (one comparator at its trip point, read 20 ns after each of 81
   evaluations a millivolt apart), or from the offset bench on the schematic with the number of
   samples given. The energy is the steady bench's figure at tt on the schematic.

   ==============================================  ==========  ===================  =========
   First stage                                     Over vdda   Offset sigma, ss     Energy
   ==============================================  ==========  ===================  =========
   As drawn before, one tail                       987 mV      7.0 mV scratch,      501 fJ
                                                               6.6 to 8.8 mV (20)
   MOS capacitor 0.42/2.5 from xa, xb to clkcb     430 mV      24 mV scratch, with
                                                               split tails and a
                                                               smaller latch
   One 0.6/3 unit from xa, xb to a common tail     55 mV       7.9 to 22 mV (12)    583 fJ
                                                   scratch                          at ff
   Split tails alone (tailp: inp and refp,                     5.7 to 9.5 mV (12)
   tailn: inn and refn)
   Split tails, xa's unit on tailp, xb's on tailn              beyond 64 mV (12)
   Split tails, 0.6/1.5 units from xa and xb to    under 100   9.1 mV scratch,
   both tails                                      mV          7.7 to 15 mV (12)
   The same with linear 7.5 fF capacitors                      13.4 mV scratch
   Delayed reset, 3/0.15 driven from clkcb         104 to 180  not run              505 fJ
                                                   mV                               at ff
   ==============================================  ==========  ===================  =========

   A unit on one tail of each side turns the difference between the two tails' starting levels
   into an imbalance of xa and xb, so each side needs a unit on both tails. With the nodes held at
   vdda the first stage integrates over a smaller swing before the latch fires, so the latch's
   mismatch counts for more, and a linear capacitor in the same place does no better than the MOS
   units. The delayed reset needed a local inverter, whose own output and the tails then left the
   rails by 105 to 160 mV, and it drew current through the reset devices while the tails fell.
   The first stage now has split tails and four 0.6/1.5 compensation units, and the latch was
   resized for the offset (next entry). In the steady bench on the extracted bank every node of the
   bank stays within 100 mV of the rails at every corner.

Latch resized after the compensation of xa and xb
   With the compensation units, the second stage sets the offset. The scratch deck gave, at ss:

   ========================================================  ============  =============
   Latch supply switch, latch pfets, latch inputs             Offset sigma  Energy, tt
   ========================================================  ============  =============
   1/0.3, 2/0.15, 3/0.15 (as before)                          9.1 mV        not run
   0.42/0.3, 1/0.15, 1/0.15, latch nfets 0.5/0.15             one sample    257 fJ
                                                              beyond 64 mV
   0.42/0.3, 1/0.15, 3/0.3                                    9.9 mV        345 fJ
   1/0.3, latch pfets and nfets and inputs at L = 0.5         7.9 mV        441 fJ
   1/0.3, 2/0.15, 6/0.15                                      6.9 mV        530 fJ
   0.42/0.3, 2/0.15, 6/0.15 (chosen)                          7.8 mV        393 fJ
   ========================================================  ============  =============

   The second row is an offset run of the bench on the schematic (16 samples), the others come from
   the scratch deck. The L = 0.5 latch left comparator 4 undecided at 0.1 mV in the delay bench at
   ss, so it was dropped. A latch supply from two PMOS gated by xa and xb, in place of clkcb, cut
   the energy to 236 fJ at tt, but at ss it turned on only once xa and xb had fallen to about 0.6
   V, and the decision then came out inverted. The chosen latch gives 7.1 to 11.7 mV over 30
   samples at ss on the schematic. On the extracted bank the energy is 549 fJ at tt, because xa
   and xb carry 10.5 fF of wiring, so the energy row stays open (signoff/pending).

Kickback of 19.8 mV at ff in steady conversion
   The channels draw charge from each pin in proportion to its overdrive as the tails fall, and
   the first-stage nodes pull on the input gates again as they discharge. The steady bench read
   19.8 mV at ff on the schematic, as the largest difference over the evaluation. Neutralising
   units from each pin to the far first-stage node (0.6/1.5 um) left it at 15.0 mV against 15.5 mV
   at tt, and with the references too at 15.4 mV. A weaker tail switch (0.42/0.5) gave 17.3 mV
   against 19.1 mV at ff, for 14% more energy, and 4 pF a pin 13.2 mV against 19.7 mV. Two 0.6/1.5
   units a pin with their source and drain on clkc give back about the charge that the pin's
   channels take, since their own channels vanish as clkc rises. The cancelling charge arrives
   about 0.1 ns before the tails fall, so a spike of that length remains, and the kick at the
   decision instant (the last comparator's outputs parting by vdda/2), which is what the
   specification budgets, is 7.8 mV at ff against 7.7 mV. Plates of 25 x 25 um (2.5 pF a pin)
   bring it to 6.9 mV (0.056 LSB) at ff on the extracted bank. The steady bench prints both
   figures, kick_mv at the decision instant for the row and kick_peak_mv over the evaluation.

Tap common mode of 12.5 mV at ff in steady conversion
   Read before every decision from 200 ns after en, the tap pairs' common mode reached 12.5 mV at
   ff with 1 pF on each tap. Cancelling the references' kick in the same way as the pins' did not
   move it (12.5 mV), so the tap capacitors grew to 28 x 28 um (1.6 pF), which gives 9.5 mV at ff
   on the extracted bank. The wake rows are unchanged (ready after 349.7 ns at ss, no wrong code).

Trip points that follow the input common mode
   The outer comparators' signal pair and tap pair sit about 170 mV apart in common mode, and their
   transconductances differ most at ss, where the inputs run in weak inversion. A scratch deck of
   comparator 7 on ideal sources gave the shift for 25 mV of input common mode: 0.36 LSB at ss,
   0.21 at tt and 0.14 at ff with one tail. Input units of 0.42/4.3 or 0.84/2.15 um of the same area
   and other tail sizes barely moved it, shorter inputs made it worse, and a source resistor for
   every input unit brought it to 0.22 LSB at ss but took the energy to 423 to 595 fJ. Two tails,
   one for the signal pair and one for the reference pair, gave 0.32 LSB, and the split tails now
   used (tailp with inp and refp, tailn with inn and refn) 0.26 LSB at ss and 0.115 at ff. In the
   cm bench on the extracted bank (``signoff sim signoff/iwf.toml cm``) the finished comparator
   shifts 0.281 LSB at ss, 0.188 at tt and 0.156 at ff, against 0.344 at ss before, so the row
   stays open at ss (signoff/pending).

First decision wrong after clk held low
   With pd low, clk held low for 1.5 us and then restarted (`make clock-stops` on commit 6d87896,
   extracted bank), the first decision put comparator 7 high with the input 0.06 LSB below its
   threshold at tt and ff, so the code read 7 for 6. Every later decision was right, and ss was
   right throughout. While clkc is low the latch supply switch is off, and lt leaks away through
   the latch pfets, from 0.36 to 0.14 V at ff and from 0.53 to 0.33 V at tt. The tails float too,
   and rise further than a 25 ns precharge lets them: at ff comparator 7's tailp stood at 0.864 V
   before the first decision against 0.813 V before the second at the same input, and tailn at
   0.749 against 0.729 V (a scratch copy of the same run with those nodes saved). In a scratch copy
   of the extracted bank with an nfet of 0.42/0.15 um from each lt to vssa, gated by clkcb, every
   decision starts from the same lt, yet the first decision after the stop still read high at tt
   and ff, so lt is not the whole cause. Holding the tails in precharge would open a path through
   the input devices to the reset devices, a standing current, and either change moves the trip
   points, delay, energy and kick of every decision, with the bank redrawn and every sign-off row
   run again. As for the taps (Ladder), the clock may stop only while pd is high.

Ladder
------

Common mode 24.6 mV off 200 ns after release
   The tap capacitors were lopsided about the power-down switch, because t16's capacitor had no
   partner on the switch's drain side. Charge that crossed the switch pulled the cluster's common
   mode down by up to 76 mV. A 1 pF capacitor on the drain node makes the string symmetric about
   the switch, which left about 8 mV.

Remaining 8 mV from the switch's gate charge
   The charge that the switch gate injects as en rises decays with the cluster's time constant of
   about 150 ns. A PMOS transmission gate was tried and reached only 4.8 mV at ss, because its
   channel barely forms at 0.81 V. A small inverter from en drives a 10.5 x 10.5 um MIM capacitor
   onto the drain node with the opposite edge, which leaves at most 1.34 mV at every corner. The
   value was balanced between ss and ff on the schematic and must be checked again after layout.

Tap common mode of 17.8 mV after clk held high
   With pd low, clk held high for 1.5 us and then restarted (`make clock-stops` on commit 6d87896,
   extracted bank, doc/clock_stops.rst), the worst tap pair sat 17.8 mV from vdda/2 at the first
   decision at ff, 13.2 mV at tt and 9.4 mV at ss, against 9.5, 6.9 and 5.0 mV in the steady
   conversion just before. At ff it was still 10.4 mV at the tenth decision, and at tt it fell
   under 10 mV at the fifth. While clk is held, the taps settle to the string's voltages, and the
   precharge edge that ends the stop kicks the reference gates with no evaluation edge before it to
   balance its charge, so the first decision sees the whole of one kick, about twice the ripple of
   steady conversion, which then decays with the ladder's common-mode time constant of about
   150 ns. No code was wrong with the input 0.06 LSB below comparator 7's threshold. Holding the
   first decision within 10 mV at ff would take about 1.8 times the tap capacitance, some 10 pF
   and 5,000 um2 more of MIM, because the ripple is the kicked charge over the tap capacitance (the
   design review, finding 19), and the wake-up would slow with the larger time constant. The clock
   therefore may stop only while pd is high, and the datasheet says so. A stop with pd high ends
   in a wake-up, whose rows cover the first decisions.

Clock driver
------------

Power-down current of 265 nA at ff 1.98 V 70 C
   pfet_01v8 at L = 0.15 um leaks about 31 nA/um there, against 0.05 nA/um at 0.2 um. Every PMOS
   of the driver is now 0.2 um long, which leaves 0.40 nA.

Edges of 608 ps at ss
   The first sizing was too small for seven comparator clocks. Upsizing gave 324 ps rise and
   229 ps fall at ss, 1.62 V, 0 C, against the 200 ps budget, at 23 uW at tt against 20 uW.
   Edge speed and power are not both met yet.

Stack node of the disable request lifted by en
   In the steady bench (signoff sim steady, schematic, with the redesigned comparator's netlist in
   place of iwf_cmp) the node between the en and gb devices of the disable request's PMOS stack
   rose to 159 mV over vdda at ff, 1.98 V, 70 C, and 131 mV at ss, as en rose at release. In
   power-down en holds that node at vdda while gb keeps the device below it off, so the
   turning-off en device lifted a floating node. The stack now has gb at the rail and en in the
   middle, so in power-down the nodes under gb reach r, which is low, through the en device. The
   same bench reads at most 11 mV over vdda on the stack at every corner.

clkcb lifted over vdda by its own inverter
   The clkcb inverter (12/0.2 um PMOS) took its input from clkc. While clkc rose, the PMOS gave up
   its channel charge to clkcb faster than it could return it to vdda before the NMOS took over, and
   clkcb rose to 101 mV over vdda at ss in the steady bench (schematic) and fell to 55 mV under
   vssa. The inverter now has its own pre-driver, a 2/1 um inverter from the NAND output (pre),
   whose rising edge takes 240 ps at ss against 160 to 190 ps for clkc. Its PMOS is now 9/0.15 um,
   whose shorter channel holds about half the charge for the same drive. That device is on in
   power-down, so the short channel adds no leakage. clkcb now stays within 63 mV over and 34 mV
   under the rails at ss, and within 50 mV at tt and ff. clkcb lags clkc by 54 ps on the rising edge
   at ss, as before. Its rise and fall into 100 fF at ss are 208 and 153 ps in a scratch deck of the
   driver alone, against 229 and 159 ps before, so the driver still serves a heavier bank.

g shorted to s in the first drawing
   In the redrawn iwf_clkdrv the label that brings s into the gate latch sat exactly on the corner
   of the wire that takes g to the clock NAND, so xschem joined the two nets. The same netlist
   comparison as for the latch caught it, and the s label now hangs below the latch's s bus.

Power-down current of 617 nA at ff with clk stopped high
   With pd rising 12.5 ns into a high phase of clk and clk then held high, vdda drew 616.6 nA at
   ff_1v98_70C 4.2 us after pd rose (the pd_stop bench, `signoff sim`, extracted leaves), against
   250 nA. The disable request r = nor(en, gb, clk) could clear the gate latch only while clk was
   low, so clkc = clk and g stayed high, and every comparator stayed in evaluation with its latch
   supply on and its outputs resolved, which leaks at ff and 70 C. The pd bench had not seen it,
   because its clock kept running and cleared the latch at the next low phase. The disable request
   is now r = nor(en, gb), so pd clears g at once and clkc falls whatever clk does, while the
   enable request still sets g only while clk is low, so a release during a high phase of clk
   starts no runt pulse. An en input on the clock NAND instead would have held clkc low as well,
   but after a clock stopped high through the whole of power-down g would still be set, and a
   release would then start clkc in the middle of that high phase. The same bench reads 1.42,
   1.32 and 3.38 nA at tt, ss and ff, the pd bench 3.57 nA at ff, and the wake bench 349.5, 349.8
   and 349.4 ns with no wrong code (the same runs). The driver loses two transistors and 1.1 um of
   width, and its slowest edge stays 177.1 ps at ss.

Active power of 156.5 uW with the code changing at every conversion
   With the input stepping between +3.5 and -3.5 LSB after every falling clk edge, so that every
   comparator, latch and decoder node changes state at each conversion, the whole IP drew
   156.49 uW at tt against the specification's 150 uW (the power_alt bench, `signoff sim`,
   extracted leaves, driver of commit 14def17): ladder 36.02, bank 75.24, latches and decoder
   15.81, clock driver 25.07 and sequencer 4.34 uW. On the sndr row's sine the latches and the
   decoder draw 2.0 uW, because the code changes at few conversions there, and the other blocks
   leave no room for the 14 uW more. The largest waste is in the bank. When clkc rises, clkcb
   turns the latch supply on at once, while xa and xb are still near vdda and the latch input
   devices hold both outputs low, so the latch supply current flows to vssa until the first stage
   has fallen. A scratch copy of the power_alt deck at tt showed lt at 1.05 V and about 400 uA in
   the bank for the first 1.5 ns of every evaluation, before either output moved.

   clkcb now falls a delay after clkc rises and still rises with clkc's fall, before the first
   stage resets. Its pre-driver is cbpre = nor(pre, pdb), where pdb is pre delayed by a 0.42/0.2
   switch and a 0.42/0.5 PMOS with its gate at vssa, which charge a 1.25/1.25 MOS capacitor, and an
   inverter. The delays below are clkc's rise to clkcb's fall in a scratch deck of the driver on
   its schematic into the bank's clock load, and the bank power comes from the scratch copy of the
   power_alt deck at tt with the same driver. The delay of the clock-to-output row at ss, from the
   delay bench run on scratch netlists, was 5.843 to 5.844 ns in every variant that gave a figure,
   with the same trip points to 0.06 mV.

   =============================================  ==============  ==========  ==============
   Delay element                                  Delay tt / ss   Bank, tt    Delay row, ss
   =============================================  ==============  ==========  ==============
   none (the former inverter)                     0.03 / 0.05 ns  75.6 uW     5.844 ns
   PMOS 0.42/1 switch, gate on pre                0.45 ns         68.9 uW
   PMOS 0.42/2 switch, gate on pre                0.85 / 1.44 ns  62.6 uW
   PMOS 0.42/3 switch, gate on pre                1.23 / 2.10 ns  56.7 uW
   switch and 0.42/2 PMOS at vssa                 1.11 / 1.76 ns  58.3 uW     5.843 ns
   switch and 0.42/3 PMOS at vssa                 1.54 / 2.54 ns              5.843 ns
   switch and 0.42/4 PMOS at vssa                 1.95 / 3.26 ns              no figure
   =============================================  ==============  ==========  ==============

   With the longest delay the latch turned on after xa and xb had both fallen, and a trip point
   lay beyond the delay bench's search range of 16 mV, so the chosen delay stays under 2.1 ns at ss
   on the extracted driver, below the 2.54 ns that still gave the same trip points. A long switch
   loads pre with its gate and slowed clkc's fall at ss to 185 ps, so the switch is small and a
   PMOS with its gate at vssa starves it. At 2 um long that PMOS formed its channel from pda each
   time the switch turned on, and pda fell 480 mV under vssa (the steady bench read 313 mV at tt
   on the extracted driver), so it is 0.5 um long and the MOS capacitor sets the delay. The nor's
   stack node rose 230 mV over vdda while pdb, at the rail, turned its device off after pre had
   turned off the other, so pre is at the rail. In the first extracted drawing pdb ran across the
   delay and beside cbpre and fell 106 mV under vssa at ss when pda was reset, so the nor now sits
   beside the delay's inverter, and pre reaches it on a track of its own. In the CI run of commit
   ca6a262 (extracted leaves) power_alt reads 140.45 uW at tt (bank 57.28, clock driver 27.00 uW)
   with no wrong code, the sndr bench 127.59 uW against 143.6 uW before, and the steady bench
   428.7, 306.4 and 591.9 fJ a comparison at tt, ss and ff against 558, 416 and 744 fJ before, with
   the lowest node 81.6, 85.2 and 74.1 mV under vssa (the driver's pda at tt and ff, its s at ss
   during the wake-up). The input common-mode shift at ss stays 0.281 LSB, the delay row 5.84 ns
   and the wake row 349.8 ns at ss, and the driver's slowest edge is 180.1 ps at ss, clkc falling.
   The 30 offset samples give sigmas of 8.3 to 11.7 mV against 7.0 to 11.8 mV before, and those of
   comparators 2 and 3 rose from 8.5 to 9.4 mV to 10.8 to 11.7 mV. The driver, first in the
   netlist, now has other devices, so each sample draws other values for the bank as well
   (Offset sigmas on the drawn leaves), and these runs do not tell that apart from an effect of
   the later latch supply. The steady-conversion gain error at ff went from 0.52 to 1.04%, trip
   points 1 and 7 each one ramp step of 1/32 LSB inside their thresholds.

Latch, decoder and sequencer
----------------------------

q shorted to qb in the first drawing
   When iwf_srl was redrawn with wires, the gate wires of the inner devices of both NOR gates went
   to the wrong cross-coupling bus, so the netlist had q on both gates of M2, M4, M6 and M8. The
   comparison of the device lines before and after (every instance, its nets mapped through the
   unchanged instance names, and every parameter) showed it at once. With the buses swapped, the
   netlist matches the typed one device for device, and netgen reports the two as matching
   uniquely.

Power-down current of 630 nA at ff 1.98 V 70 C
   The first run of the pd bench on the whole IP (signoff sim at ff_1v98_70C, schematic) read
   630 nA on vdda, against the specification's 250 nA. The latch
   and multiplexer pfets were 0.15 um long, and pfet_01v8 leaks about 29 nA/um there at that
   length against 0.05 nA/um at 0.2 um. Every pfet of iwf_srl, iwf_mux2 and the decoder's d2
   buffer is now 0.2 um long, and the same bench reads 2.9 nA in the CI run named in the README.

Stack nodes of the latch lifted over vdda
   In the steady bench (signoff sim steady, schematic, with the redesigned comparator's netlist in
   place of iwf_cmp) the node between the two series PMOS of each NOR gate (x1 under M1, x2 under
   M5) rose to 190 mV over vdda at ss, 179 mV at tt and 172 mV at ff. With q low, M2 is off and x1
   floats at vdda, and every decision that raises r again turns M1 off, whose channel charge then
   lifts x1. The node stays there until the next precharge. Putting the r device next to the output
   instead kept x1 low while q is low, but then qb's rising edge lifted x1 to 279 mV at tt whenever
   q fell, because the r device is off by then. A 1.5/1 um gate capacitor (about 13 fF) on x1 and on
   x2 now takes the charge. The same bench reads at most 64 mV over vdda on every node of the latch
   at every corner.

Latch outputs pulled under vssa
   When one output fell, its edge coupled through the gate-drain capacitance of the other gate's
   feedback devices into the output that was about to rise, while its holding NMOS was turning off.
   qb, which carries only the latch's own gates, fell to 122 mV under vssa at ss in the steady bench
   (schematic), and th, which carries the decoder and its wire, to 81 mV at tt. A 1/1 um PMOS gate
   capacitor (about 8 fF) on qb gives it about the load that th carries. The capacitors on x1 and x2
   also help, because M2 and M6 then pull up from a stiffer node. th and thb now stay within 59 mV
   of vssa at every corner. The latch takes 590 ps from op or on at vdd/2 to th at vdd/2 at ss,
   against 528 ps before, inside the 1 ns budget. With both fixes in the latch and the clock driver,
   the delay bench reads 3.94 ns at ss (3.86 ns before), the pd bench 3.03 nA at ff (3.00 nA), and
   the sndr bench 110.4 uW at tt (110.3 uW), all on the schematic.

Latches metastable at the operating point
   With both comparator outputs at 0 the NOR latch is symmetric, and the operating point at tt
   has q = qb = 0.855 V, as design-review finding 3 predicted. The first evaluation resolves it.
   The pd bench therefore enters power-down from conversion.

Eight inverters on pd after flop mapping
   dfflibmap gave every flop its own inverter on the clear. Legalising to an active-low clear
   before abc lets one clkinv_1 serve all nine flops.

An isolation cell in the netlist
   abc chose lpflow_isobufsrc_1. The lpflow cells are excluded from mapping.

conb_1 cannot be simulated
   Its res_generic_po model is missing in ngspice. The synthesis script maps no tie cell, and
   write_spice takes constants straight to vccd and vssd.

Ports of iwf_seq out of order in the SPICE netlist
   The first netlist from write_spice began .SUBCKT iwf_seq clk vccd vssd pd, because read_slang
   does not keep a module header's port order (a scratch module with ports vccd, vssd, clk, a, y
   came out as a, clk, y, vccd, vssd). SPICE connects by position, so scripts/kit_cells.py writes
   the header in the order of SEQ_PORTS in the Makefile and fails when the names differ.

No .SUBCKT line for iwf_seq
   write_spice writes the top module's instances at the top level of the file. The synthesis
   script clears the top attribute before writing, so iwf_seq comes out as a subcircuit.

Known codes taken as unknown in the logic bench
   The first Icarus run of the logic bench counted 166 failures, nearly all "ready high" on codes
   such as 110. Icarus 13 returns 1 from $isunknown on a concatenation of known bits, while it
   reads a vector net correctly. The checks now apply $isunknown to the nets decision and code.

vvp exits 0 after a run-time error
   In the same run a stand-in model written for the first tests made vvp print VVP ERROR lines
   on every parameter, and vvp still exited 0. meas/icarus.py therefore fails a run whose output
   has a line beginning with VVP ERROR, ERROR, FATAL or Error.

Leakage of 47.9 nW from a session with three corners
   OpenSTA with the slow, fast and typical libraries in one session (define_corners) reported
   47.9 nW of leakage for the typical corner and 48.1 nW for the fast one on the routed sequencer
   (the flow's 6_final.odb). Sessions with one library each read 0.228 nW and 0.395 nW, and the
   slow corner read 339.5 nW both ways. The typical figure agrees with the cells' own leakage in
   the library (11.65 pW for dfrtn_1). flow/report.tcl now reads one corner a session. Note that
   the stock flow's final report and its finish__power__leakage__total come from a session with
   both flow corners.

Six wake cycles miss the 400 ns budget
   With the release just after a falling edge, ready rises (2 + W) periods later, so W = 6 gives
   400 ns plus the flop delay. W = 5 gives 350 ns, and its earliest registered decision is taken
   275 ns after release, more than the ladder's 200 ns. W = 4 would register a decision taken
   225 ns after release, so 5 is the only value that meets both.

Benches
-------

Whole-IP transient at 10 minutes for 2.3 us
   ngspice limits the largest time step to the print step, and the decks asked for 20 ps. With a
   0.5 ns print step the codes bench at tt (signoff sim) took 57 s and read the same codes. The
   next entry shows that this step alone was not enough at ss.

A wrong decision 50 mV from a threshold at ss
   With a 0.5 ns largest step and ngspice's default truncation-error tolerance, comparator 2
   decided the wrong way on the second of two identical conversions at ss, 1.62 V, 0 C, 49 mV
   from its threshold, and the codes bench (signoff sim at ss_1v62_0C) counted four wrong codes.
   A rerun of the same deck at a 50 ps step decided correctly. trtol=1 on every simulation keeps
   the regeneration resolved, and the codes bench then reads no error at 81 s instead of 53 s.

No decision within 12 ns in one offset step
   In sample 9 at tt of a whole sign-off run in the work tree, the last search step of
   comparator 4 left both outputs low 12 ns after clk rose, at a 100 ps largest step. The same
   step with a 10 ps largest step decided in 4 ns. The bench rejected the step, as it must. The
   search runs now use a 20 ps largest step and read the outputs 9 ns after the clock edge.

Wake time read at the synchroniser's best phase
   The wake bench released pd 1 ns before a falling clk edge, where the synchroniser loses the
   least time, and read 301.5 ns. Released 1 ns after a falling edge, ready comes one period
   later. The bench now holds two copies of iwf_top, released 1 ns before (a) and 1 ns after (b)
   the same edge, and prints the later ready time and the sum of both copies' wrong codes.
   signoff sim wake at tt_1v80_27C on the schematic (commit a28de6a) read 301.5 ns for copy a and
   349.5 ns for copy b, with no wrong code.

A negative power-down current at tt
   The pd bench read -0.35 nA at tt in the first sign-off run. On iwf_adc alone (commit a28de6a,
   signoff sim pd at tt_1v80_27C, schematic) it reads +0.11 nA. The same deck with the clock
   stopped after 20 periods reads 1.09 nA with clk low and 1.07 nA with clk high, and with the
   clock running it reads 1.10 nA at a 0.1 ns largest step and 1.13 nA with reltol=1e-5. The
   macro leaks about 1.1 nA at tt whatever the clock's state, and the shortfall is the integration
   error of the clock's displacement current at the bench's 0.5 ns largest step. The bench's
   resolution is therefore about 1 nA. The finer step would cost three times the run time for a
   figure that is 250 times under its limit, so the step stays.

Power-down current read on the taps' discharge
   The pd bench read 21.1 nA at ss in the sign-off run of 8f89eba, over its window of 2.02 to
   2.52 us after pd rose, where the vdda current still fell from 34 to 10 nA. Once the power-down
   switch opens, the tap capacitors (1.6 pF on t13 to t19 and on mid) discharge through the two
   halves of the string, and those of the upper half charge to vdda through it. In copies of the pd
   deck run to 7 us (the decks of signoff sim pd on commit 1000213), t16 and vdda - t17 decay with
   time constants of 0.330 and 0.336 us at ss, as the current does (0.337 us), and of 0.265 us at tt
   and 0.207 us at ff. With the tap capacitors cut to 2 x 2 um in a scratch copy of the ladder, the
   old window read 0.6 nA at ss. The window now starts 3.6 us after the later copy's pd rises,
   10.6 time constants at ss, and runs ten periods. The bench fails when the window begins less than
   3.6 us after either copy's pd rises, or when the mean current of the window's second half lies
   below its first half's by more than 25% of the reading, counted as at least 1 nA (the resolution
   of the previous entry). A tail of 0.2 to 0.34 us leaves 0.9 to 1.4 times that fall in the
   reading. A slower drift of about 0.2 nA/us remains at tt and ff from 4 us on, while the
   comparators' tails and latch supplies, which float in power-down, still move by a few millivolts
   a microsecond. ipd now reads 0.41 nA at tt, 0.03 nA at ss and 3.39 nA at ff, with falls of 0.09,
   0.20 and 0.08 nA (signoff sim pd at each corner on commit b82cb52). The record grows from 3.32 to
   4.92 us, and the bench no longer saves clk, which it never read. Run side by side with the old
   deck at each corner, it took 127, 122 and 185 CPU seconds at tt, ss and ff against 87, 100 and
   117 s, 130 s more over the three.

Block powers through .probe
   ngspice 45 places the 0 V sources of .probe only at the terminals of instances on the deck's top
   level. In a scratch deck of two nested subcircuits, a .probe of x1.x2, or one written inside the
   subcircuit, was ignored with the warning "Could not find the instance line", and a terminal had
   to be given by its number (i(x1,1)), since its port name was refused. The IP's blocks sit two
   levels down, so the sndr bench takes iwf_top_blocks instead of iwf_top, which
   scripts/block_supplies.py writes from iwf_adc and iwf_top with each analog block's vdda pin on a
   net of its own, and supplies each net from vdda through its own ammeter. An instance of any other
   cell keeps the plain vdda, so a block added later makes the shares fall short of the total, which
   fails the bench beyond 0.1%. At tt the shares add up to the total within 1e-8 uW, and SNDR and
   power equal those of iwf_top (19.593 dB and 141.43 uW, signoff sim sndr at tt_1v80_27C on commit
   c789d2c against commit 1000213). Run side by side, the deck took 387 CPU seconds with the
   ammeters and 386 s without.

Ladder taps loaded by gates of the wrong size
   The ladder bench loaded each tap with seven nfet_01v8_lvt gates of 2/0.5 um, which the
   comparator no longer has, and their gates did not switch. It now carries the real bank with
   its clock driver and latches, the input at the centre of code 7. Read 200 ns after en, which
   falls on a falling clk edge, the worst tap pair's common mode was 8.3 mV off at ss, because the
   kick of the decision 25 ns earlier had not yet recovered. The comparators use the taps at the
   decision instant, so the bench now reads them just before the last rising clkc edge within
   200 ns of en, and compares them with the taps 24 periods later at the same phase. At ss this
   reads 1.8 mV of common-mode error (signoff sim ladder at ss_1v62_0C, schematic bank, commit
   after a28de6a).

Offset search at 70 s a sample
   The offset bench took 63 s a sample on average, 95 CPU minutes for 90 samples. The search deck
   now holds only the front end of the macro (clock driver, ladder, bank, latches and input
   capacitors) because no decision reads the decoder, reads each decision 6 ns after the clock
   edge instead of 9 ns, and takes six steps from 32 mV instead of eight from 64 mV, which ends
   within 1 mV of the trip point. One sample at ss takes 23 s instead of 70 s and finds the same
   trip points within that 1 mV (signoff sim offset at ss_1v62_0C, 2 samples, schematic). The
   ramp runs on iwf_adc alone with its outputs read just before each falling edge, where the
   sequencer takes them, and the pd bench runs on two copies of iwf_adc. Neither involves the
   sequencer, which draws from vccd.

Gain error taken from a state that conversion never reaches
   The datasheet's gain error of 2.8% came from the offset search, whose steps start from an
   operating point with no ripple on the taps. The ramp's code transitions put comparators 1 and 7
   at -0.156 and +0.156 LSB from their thresholds at tt, a gain error of 5.2%. The ramp now starts
   1.5 us after en, with the input on a different code centre at every clock before it, and prints
   every comparator's trip point less its threshold (1/32 LSB a step), the worst of them and the
   magnitude of the gain error. The bench fails when a comparator does not change exactly once,
   upward, on the ramp, or when its first decision comes less than 1.5 us after en. Started 600 ns
   after the release, as before, the ramp read the same trip points at tt, because its first
   transition came 1.9 us after the release. The longer record costs little: ngspice ran 151 s at
   tt against 149 s before, 138 s at ss and 173 s at ff (signoff sim ramp, extracted bank).

Three of 100 offset samples undecided at the read
   The 100-sample offset run at ss (`make offset-ss100` on commit fb32e49, extracted bank) left 3
   samples without a value. In each, the last search step had landed so close to a trip point
   that the outputs stood at 0.76 and 0.75 V, or had not yet passed 90% of vdda, 6 ns after the
   clock edge. On the extracted bank each decade of overdrive costs about 0.75 ns at ss, more than
   the 0.5 ns that the read time was chosen for. A step whose outputs are not at opposite rails at
   6 ns is now run again and read 20 ns after the edge, before clkc falls, and sample 47 then
   decided at 20 ns. The sign-off samples 1 to 30 needed no such run in the sign-off run.

A delay search from the precharged state
   The delay bench takes 310 s at ss on the schematic and 457 s on the extracted bank, because
   every search step runs 61 ns to preset the latch with a first decision. Searching each trip
   point with single 7 ns decisions from the operating point left comparator 1 undecided in its
   0.1 mV test at ss (signoff sim delay at ss_1v62_0C, schematic). Four coarse steps from the
   operating point and five with the history still left comparator 5 of the extracted bank
   undecided at 0.1 mV, with its trip point after a previous decision more than 1.9 mV from the
   coarse result. A decision 50 ns earlier moves the trip point by millivolts, so every step of the
   search keeps the history, and the two-phase search was dropped.

No decision at 0.1 mV at ff, 1.98 V, 70 C with high passives
   In the crossings run (`make crossings` on commit e96c17f, delay bench at ff_rchigh_1v98_70C,
   schematic) comparators 1 and 3 made no decision in the falling test at 0.1 mV, so the bench
   exited and the delay row had no value. The search, run with the history of a rising output,
   bracketed comparator 1's trip point between -7.000 mV (low) and -6.875 mV (high) from its
   threshold, and the falling test at -7.0375 mV, entered from the other side, still decided high.
   With the other history the trip point therefore sits at least 37.5 uV lower, more than the
   bench's margin at 0.1 mV. Every 1 mV decision in the same run was made, the slowest in 1.09 ns
   (comparator 5, rising). The crossings run on the extracted bank (`make crossings` on commit
   fb32e49) failed the same way there, on comparator 2's falling test. The falling side is now
   searched with its own history, in five steps from 1 mV around the rising side's result. At
   ff_rchigh_1v98_70C (signoff sim of crossings/iwf_crossings.toml, delay bench, extracted bank)
   the two histories put the trip points up to 0.19 mV apart, and every test decided, with tcq
   1.68 ns at 1 mV and 1.82 ns at 0.1 mV. At ss_1v62_0C the gap is one search step (62.5 uV) and
   the figures are unchanged (3.38 ns and 4.13 ns). The bench takes 454 s at ss, 78 s more.

Noise bench still reading the single tail
   After the tails were split, the noise bench asked for xbank.x1_tail, which no longer exists,
   and the sign-off run of 8f89eba lost cmp_noise and tap_noise_ratio at every corner. The bench
   now checks both tails against the transient, as the next entry describes.

Held tails up to 14.8 mV above the transient
   With both tails checked, the noise bench failed at tt and ff (signoff sim noise on the
   extracted bank), with tails 8.5 to 10.3 mV (tt) and 12.7 to 14.8 mV (ff) above the transient
   against its 10 mV check, and passed at ss (5.1 to 6.6 mV). While xa and xb fall, the
   compensation units between them and the tails draw current out of the tails, so the tail
   switches carry less than the input devices do, and a held operating point has no such current.
   The noise deck now draws a current from each tail, found by chord steps on the operating point,
   until the tail sits at its transient voltage (3.5 to 11.7 uA over the corners, about the
   units' gate capacitance times the fall rate of xa and xb), and keeps the 10 mV check. The
   remaining gap is under 0.1 uV. Without the currents every comparator's sigma is 0.9% to 1.1%
   higher, so the gap hardly moved the estimate. cmp_noise reads 0.0073 LSB at tt, 0.0074 LSB at
   ss and ff, and tap_noise_ratio 0.962 to 0.976 (signoff sim noise at each corner on commit
   07ff359, extracted bank; Noise estimate, Results).

No noise analysis with KLU
   A .noise of the ladder in a scratch deck with ``.option klu`` stopped with "Noise simulation is
   not (yet) supported with 'option KLU'" and wrote no spectrum. The noise bench's deck sets
   ``.option sparse``, and the bench fails on any ngspice error line, so a solver that cannot run
   .noise fails the run.

t16 below kT/C of its capacitance
   The noise bench (``signoff sim signoff/iwf.toml noise`` at each corner on commit 4648ee6,
   extracted bank) reads every tap but t16 within 0.1% of kT/C of its capacitance, and t16 at
   0.977 at tt, 0.966 at ss and 0.986 at ff. Read as Im(Y)/(2 pi f) in a scratch deck of the
   ladder at tt, t16 has 2.25 pF at 1 GHz, 1.10 pF at 100 GHz and 0.99 pF at 10 THz, because the
   switch's channel of about 20 Ohm (gds of 49 mS) joins it to the 1 pF capacitor on the drain
   node mid. No single capacitance describes t16, so the tap_noise_ratio row allows 0.9 to 1.1.
   With res_high_po made silent (noisy=0 on its head and body resistors in a scratch copy of the
   kit's model), t13 read 1.08 uV against 64.9 uV, so the row still catches a silent string.

Common-mode bench over its time budget
   With a scrambled full-scale level before every fine step, as in the model bench, the cm bench's
   three runs of four ramps over 0.5 LSB either side would simulate about 43 us a corner, some
   500 CPU seconds at the 11.6 s a microsecond that a run of fine ramps took at tt with the
   machine otherwise idle. The bench now runs the four ramps together with no scrambled level
   between the steps, so that the input still moves by 4 to 6 LSB at every clock, and its shifted
   runs bracket 0.375 LSB either side of the nominal trip points. That is 20.5 us a corner. On a
   machine shared with six other simulations it took 328 CPU seconds at tt, 344 s at ss and
   287 s at ff. The nominal trip points of comparators 1, 2, 6 and 7 equal the model bench's at
   all three corners, to the 1/32 LSB step, although the model puts a scrambled level before
   every step (signoff sim of both benches, extracted bank).

An offset step read as no decision at its stop
   In a sign-off run of signoff/iwf.toml on commit b75adef (extracted bank), sample 19 at ss gave
   no offset, because comparator 7's first step had stopped with outp printed as 1.458 V at
   1.62 V. ngspice had stopped on the stop level itself, 90% of vdd, which was also the decision
   level, and the six printed digits then read as no decision. A step now stops at 95% of vdd and
   is still decided at 90%, and the delay bench at ss gave the same figures as before to 0.1 ps.

Sign-off run over its CPU budget
   The same run, with 8 simulations on 8 cores, took 1930 s for the 90 offset samples, 1543 s for
   cm, 824 s for ramp, 741 s for model, 699 s for wake, 594 s for pd, 568 s for delay, 457 s for
   sndr, 429 s for codes, 384 s for sndr40 and 160 s for steady, and its benches had used 139 CPU
   minutes before the faults, with the bank's delay bench and the rest of CI still to add. A run
   of the whole IP is dominated by the sequencer. Its 9 flops and 10 gates on the kit's cell
   netlists add 1722 of the 3923 equations, and the codes deck took 98 s at tt with them and 41 s
   without. The sequencer stays, because those rows are the whole IP's. The savings are these.

   - The bank's port fault fails convert_tt, a codes run at tt, instead of rerunning the model at
     every corner. It still fails there, since codes 2 and 5 are lost.
   - The offset search takes five steps from 32 mV and ends within 2 mV. The last step's uniform
     error, 1.2 mV rms, raises a sigma of 10 mV by about 0.07 mV. At ss the 30 samples gave
     sigmas of 7.86, 10.06, 9.59, 8.50, 9.18, 8.64 and 11.19 mV against 7.83, 10.05, 9.50,
     8.38, 8.84, 8.83 and 11.18 mV with six steps on 29 of them (signoff sim, extracted bank).
   - The offset search's largest time step is 50 ps instead of 40 ps. At 50 ps and at 60 ps each
     of the 630 offsets of the 90 samples at the three corners equalled the 40 ps run's (signoff
     sim offset on commit a75cef6 and the CI run of commit 27b7d01, extracted bank). The 100 ps
     step that once left a comparator undecided stays well away.
   - The whole-transient decks (codes, ramp, sndr, sndr40, wake, and the model's run of the sndr
     record) take a largest step of 2 ns instead of their 0.5 ns print step. Between the clock
     edges 40% of the points of a codes run were steps capped at 0.5 ns, while the edges set the
     step by truncation error. Every figure of those benches at every corner came out the same,
     except the power at tt, 141.437 uW against 141.429 uW (signoff sim on commit 1a284d1 against
     the CI run of commit 27b7d01, extracted bank). The pd deck keeps 0.5 ns, because its
     resolution of about 1 nA is set by that step, and so does the model's wake-up run, whose
     clock-to-code delay moved by 15 ps at ss with 2 ns.
   - The model's fine ramps span 1/8 LSB either side of each threshold, since every trip point in
     steady conversion lies within 1/32 LSB of it, and a trip point outside gets further windows
     as before. Its ramp run at ss took 112 s instead of 167 s of analysis, with the same figures.
   - The cm bench's nominal ramps span 1/8 LSB either side of each threshold, and the shifted
     ones 5/16 LSB either side of the nominal trip point, which holds the largest shift, 0.281
     LSB, in the first window. At ss ngspice took 348 CPU s instead of 510 s, and every shift
     came out the same.
   - The wake bench releases its copies around the third falling edge, as the other benches
     release pd, instead of the fifth. With pd high from the operating point nothing changes
     before release, and at ss ready came after 301.75 and 349.75 ns as before, with no wrong
     code.

   With these, .ci/run of commit 42b193a in a fresh clone took 148 CPU minutes and 22.7 minutes
   of wall time on 8 cores (/usr/bin/time), and of commit 27b7d01, before the last two changes,
   139 and 21.2 minutes. Benches that neither change touched took 4 to 29% longer in the second
   run. Commit 4a10f5b, with the same benches, then took 118 CPU minutes and 18.3 minutes, so the
   machine's speed moves the total by up to a quarter. Every run lies within the 150 CPU minutes
   that CI must keep, and only the last within the 120 that the plan aims at before the leaves
   are drawn.

   Holding the delay bench's presetting decision for 10 ns instead of 25 ns would have saved a
   quarter of its time. It moved the delay at 0.1 mV from 6.78 to 6.69 ns at ss, so the decision
   history still matters there, and the bench keeps the 20 MHz clock.

A trip point on a window's edge
   With the cm bench's shifted windows at 1/4 LSB either side of the nominal trip point,
   comparator 1 at ss and vdd/2 - 25 mV decided high at every step of the first window and low at
   every step of the next, and the bench stopped. Its trip point lay on the edge between the two
   windows, 0.25 LSB under the nominal one, which is what a single ramp over both windows would
   give. The fine ramps now take that edge as the trip point.

Noise bench window on the drawn leaves
   In the CI run of commit eb749d7 the noise bench stopped at ss with no latch output out of its
   precharge: comparator 4, held exactly at its threshold, left its latch outputs at 0.138 and
   0.145 V 5 ns after the start, under the 10% of vdda that ends the integration window. The
   drawn leaves had moved its taps by a fraction of a millivolt, which slowed that balanced
   decision. The transient now runs 8 ns, and at ss it reads 0.00742 LSB with the tap noise ratio
   at 0.969 (signoff sim noise, extracted leaves).

Power-down current still falling at ss on the drawn ladder
   In the same run the pd bench read 0.661 nA at ss, falling by 0.271 nA across its window, more
   than a quarter of its 1 nA resolution, so it gave no figure. The vdda current halved every
   0.25 us after pd rose (3.54 uA 0.5 us after, 0.78 nA 3.75 us after), a time constant of
   0.36 us against 0.34 us on the schematic ladder, because the extraction adds the wiring and
   part of each plate's capacitance again. The window now starts 4.2 us after pd rises instead of
   3.6 us, 11.7 time constants, and the bench reads 0.26 nA at ss (signoff sim pd, extracted
   leaves). The two ss crossings that gave no figure in the crossings record of commit 919650c
   had the 3.6 us window.

Search steps of the delay and offset benches
   With every leaf extracted, .ci/run of commit eb749d7 took 175 CPU minutes and 26.8 minutes of
   wall time on 8 cores, over the 150 and 25 that CI must keep, on a machine on which the codes
   bench at tt alone took 120 CPU s against 95 s two hours before. Two cuts keep every figure.
   The delay benches start their first search at 8 mV with 8 steps instead of 16 mV with 9. Both
   end on the same 62.5 uV grid, and with every trip point within 5 mV of its threshold at ss the
   16 mV step only ever came back, so the search takes the same path one run shorter. The offset
   search takes a largest step of 60 ps, at which all 210 offsets at ss equalled those of the
   50 ps run of the CI run above (signoff sim offset, 30 samples, extracted leaves), as all 630
   did on the extracted bank alone.

   Two further cuts were tried and dropped. A largest step of 2 ns in the fine ramps of the cm
   and model benches gave the same trip points and shifts at ss, but the cm run took 510 CPU s
   against 445 s with 0.5 ns, because the clock edges and decisions, not the largest step, set
   the steps there. The pd deck at a 2 ns largest step, with a flat source whose corners every
   0.5 ns held the window to 0.5 ns steps, took 287 to 312 CPU s a corner, no less than before,
   and moved the readings by up to 0.3 nA (3.04 against 3.35 nA at ff), within the bench's
   resolution but for no gain. With the same benches, .ci/run of commit cc0d35f then took 182
   CPU minutes and 28.9 minutes of wall time on the same machine.

   .ci/run of commit ca6a262, with the pd_stop and power_alt benches added (221 and 198 s), took
   255 CPU minutes and 37.3 minutes of wall time on 8 cores, and 237 CPU minutes and 62.0 minutes
   held to four cores by taskset, which puts a 2-core machine near the two hours in which a run
   must end. The codes bench at tt alone took 156 CPU s on that commit and 157 s on commit
   c7d8a29, so the clock driver's new devices cost no time, against 95 and 120 s in the runs
   above. Two later runs with the same figures took 293 and 318 CPU minutes (45.3 and 47.3
   minutes). No bench was shortened for it, and the CI budget stays open.

Bank layout
-----------

Figures in this section come from `signoff run signoff/iwf_bank.toml` with the checks named, and
from benches/bank_caps.py on the netlist that `signoff extract signoff/iwf_bank.toml iwf_bank`
writes. The first entries were met with provisional 1.0/2.5 um input units, the later ones with
0.42/6 um units, the comparator's first sizing. The script takes every size from variables at its
top, and the later sizings of 0.84/3 um and 0.6/3 um units were drawn by changing those alone, clean
in DRC and LVS at the first run. With the present comparator the bank is 217.4 by 34.15 um, and
xa lies 0.45% above xb in the worst slice. The picture doc/iwf_bank.png is drawn from the built GDS
by scripts/plot_layout.py (`make layout-figure`).

outp shorted to outn
   LVS found every op and on port shorted together with xa and xb. The offsets of the mirrored
   pairs were written as negative numbers and then multiplied by the side's sign, so the left
   devices landed on the right while their wiring stayed on the left. The offsets are now
   distances from the slice axis.

Drain tracks inside the upper quad row
   The channel above the upper row was measured from the row's lower diffusion edge, which put
   the tail track across the drains, and Magic and KLayout reported metal1 spacing (met1.2 and
   m1.2). The channel is now measured from the upper edge.

Notches at two-finger gates
   The metal1 bar that joins the gate contacts of the tail and latch supply switches stopped
   0.035 um short of the kit's contact pads, which left notches under 0.14 um (met1.2, m1.2).
   The bar now covers the whole pad.

Small isolated metal3 and the n-tap at the bank ends
   The via stacks that tie the metal4 shields to vssa had 0.16 um2 of metal3, under the 0.24 um2
   least area (met3.6), and the n-well ended flush with the n-tap (diff/tap.10). The stacks have
   a 0.5 um metal3 pad, and the n-well runs 0.3 um past the tap.

End slices
   With the provisional units and the xa and xb lanes at the slice edges, comparator 1's xa and
   comparator 7's xb had 0.6% more capacitance than in the inner slices, and comparator 1 reached
   1.02% xa against xb, against 0.41% inside. Lanes of the missing neighbours, tied to vssa, stand
   at both ends next to the end dummy units, which brought comparators 1 and 7 to 0.43% and 0.38%.

xa at 13.7 fF with 0.42/6 um units
   The 6 um units make the slice 48 um wide, and with their lanes at the slice edges xa and xb
   reached 13.7 fF, about twice the first-stage load that the schematic was sized with. Their
   lanes now rise beside the quad's own drain pairs, which brought xa to 7.7 fF.

xa 1.1% above xb
   In the quad xa lies left in the upper row and right in the lower row, and xb the other way
   round, so the two nets must cross. Below the lower row they take two tracks of equal length
   between vssa shields, and xa's stub to the farther track was 0.6 um longer than xb's. xb's
   stub now runs on to the farther track too, under xa's via, which left xa 0.55% above xb in
   every slice (7.694 fF against 7.652 fF). outp and outn differ by under 0.01%.

Split tails, compensation and kick cancellation
   The comparator's tail was split into tailp (inp and refp) and tailn (inn and refn), and each
   comparator gained four compensation units on xa and xb and four kick-cancellation units on the
   pins, which the quad around one tail strap could not carry. Each input row is now tailp A xa D
   tailn | tailp C xb B tailn (A = inp, B = inn, C = refp, D = refn), and the lower row is the same
   row turned half a turn, so every centroid stays on the axis and the slice mirror maps inp onto
   inn, xa onto xb and tailp onto tailn. The two middle strips of a row belong to different tails
   and are not bridged. The compensation units replace the dummy units at the row ends, xa's two
   on the left and xb's two on the right, each bridged to the tail strip beside it, and their gates
   rise straight into the lanes of xa and xb. Each tail has a strap above the upper row and one
   below the lower row, all four across the whole row, and a lane of its own to its finger of the
   tail switch, whose two fingers now share the vssa source. The two kick units of each pin are one
   two-finger device on that pin's lane beside the second-stage input, with its strips joined to
   clkc. The second-stage inputs are single 6/0.15 um devices, which makes the nfet row 3 um
   taller. The slice is 0.26 um wider (28.64 um) and the bank 4.2 um taller (217.4 by 38.15 um).

Unequal coupling of inp and inn onto the tail
   The design review (Unequal coupling onto the tail) found 0.647 fF from inn to the tail against
   0.335 fF from inp, because the inn gate track ran next to the upper row. The gate tracks now run
   in the order refp, inn, inp, refn from the lower row up, each across the whole slice, so inp and
   inn lie symmetrically between the rows and see the same strips and straps. In
   ``signoff sim signoff/iwf.toml bank_caps --corner tt_1v80_27C`` on the redrawn bank, inp
   couples 0.382 fF onto the tails of comparator 4 and inn 0.385 fF (1.19% in the worst slice,
   comparator 7), xa has 10.50 fF against 10.46 fF for xb (0.43% in the worst slice), and outp and
   outn differ by 0.005%. xa has 2.8 fF more wiring than the 7.69 fF before the redraw.
   ``signoff run signoff/iwf_bank.toml`` on the same drawing passes DRC and LVS, and its delay at
   1 mV is 5.56 ns at ss_1v62_0C.

clkcb lifted by clkc's rising edge
   clkc and clkcb ran on adjacent metal 2 tracks across the whole bank, and in the steady bench on
   the extracted bank clkc's rising edge lifted clkcb, still high, to 113 mV over vdda at ss. A
   shield track to vssa between the two keeps every node within 76 mV of the rails at every corner
   (steady bench, extracted bank), and the bank grows by one track pitch.

Leaf layouts
------------

Latch outputs open in LVS
   The first drawing of iwf_srl gave q and qb split from their nfet and pfet drains. The
   cross-coupling tracks on metal2 had no via1 onto the metal1 output columns. The outputs now
   rise to metal2 themselves, and the tracks join them there.

Multiplexer over its delay at ss
   The first drawing of iwf_mux2 took 0.813 ns at ss against 0.8 ns (signoff sim of the
   mux2_delay bench, extracted). Its nfets and pfets sat at the rails, so about 7 um of gate wire
   ran beside the output column. Both rows now sit at the well's edge, which gave 0.722 ns, and
   the latch drawn the same way went from 0.617 to 0.525 ns.

Labels on vias and implants at the cell edge
   Magic moves a label that lies on a via onto the via layer, where the port is lost, so the
   row cells label their ports beside their vias. Taps that stopped 0.3 um short of the cell's
   sides left the generated implants 0.175 um from the edge, inside the spacing that an abutting
   cell needs, so the taps stop 0.425 um short and the implants stay within the cell.

Ladder switch's gate contacts
   For a gate as short as the switch's 0.15 um, the kit's generator places the gate contacts of
   a multi-finger device alternately above and below the channel, so the lower row had no metal
   bar and failed met1.6 (area). Both rows now have bars, joined on metal3 beyond the device's
   left end, because the source and drain straps on metal2 leave no room for a metal2 link. The
   same generator stretches the finger pitch of gates under 0.185 um to 0.48 um, where the
   bank's procedure assumes l + 0.29 um, so the ladder reads its strips from the generated cell
   and the clock driver uses a procedure that reads the pitch from the contacts.

Ladder's well and via rules
   Three separate contacts on the switch's p-well tap ring were too close (mcon.2) and became one
   rectangle. The via pad on the gate bar came within 0.14 um of the strips (met1.2) and moved
   0.1 um outside the bars. Stacked metal3 via pads were under met3.6's area and, made taller,
   came too near the next rail (met3.2), so they are 0.62 x 0.4 um. The vssa bridge, wider than
   3 um, needs 0.4 um to the enb via (met3.3d) and was lowered. Once the p-well was shrunk, the
   n-well ring's side contacts met at its corners (mcon.2, licon.2) and now stop 0.5 um short.
   Magic's well rules fail unless the p-well reaches 0.13 um past the tap ring, because the
   generator paints its own p-well 0.18 um past its ring, while KLayout passed at 0.08 um. The
   p-well is the ring grown by 0.13 um and the deep n-well the least that encloses it.

Deep n-well junctions missing from the extraction
   The kit's Magic extraction has no device for the junctions of the switch's isolated p-well
   (to the deep n-well, on t16) or of the deep n-well (to the substrate, on vdda). It extracts
   only their capacitance, about 16 fF between t16 and vdda. With the drawn areas and perimeters
   (101.75 um2 and 40.5 um, 147.71 um2 and 48.74 um), the kit's parasitic diode models
   (pw2dn and ps2dn) give 1.3 pA and 11.5 pA at the operating point at ff, 1.98 V and 70 C
   (a scratch deck with the sign-off header), against 3.5 nA of power-down current. Placed in
   iwf_adc beside the ladder, the pw2dn model then pulled t16 and mid from 0.90 to 0.70 V in a
   transient of the drawn ladder alone at tt, with 4.5 uA more from vdda, and the codes run read
   16 wrong codes. No junction can draw that current at 1.1 V of reverse bias, so the diodes are
   left out of every simulation, and the gap stays open in signoff/pending with this estimate.

Input capacitors shorted in LVS
   The first iwf_cin gave inp and inn as one net. The shared wire procedure extends a wire by half
   its width past both ends, so the two 2 um wide top-plate jogs met across the axis. The jogs
   are plain rectangles now.

Extracted MIM capacitance
   Magic adds about 55 fF between metal4 and metal3 inside each 25 x 25 um plate, which the
   plate's model already holds (signoff extract of iwf_cin), so the extracted pins read about 4.5% more capacitance than the
   drawn plates give (114 fF on each pin). Both pins gain alike, and the ladder's taps gain the
   same share. The error makes the kick and settling figures slightly pessimistic and is left in.

Clock-edge bench read nothing
   The first clkdrv_edges deck measured no edge, because its control block used the netlist
   parameter vdd, which ngspice's control language cannot read. The 10 and 90% levels now come
   from v(vdda).

Offset sigmas on the drawn leaves
   With every leaf extracted, the 30 offset samples gave sigmas of 7.0 to 11.8 mV (comparator 7
   at ss) against 7.3 to 11.2 mV with only the bank extracted, and comparator 1's moved most, from
   7.3 to 10.1 mV at tt. The fixed seed draws the mismatch of every device in netlist order, and
   the extracted ladder, clock driver, latches and multiplexers list their devices in another
   order than their schematics, so each sample draws other values for the bank as well. A sigma
   from 30 samples has a standard error of about 13%, and every move but comparator 1's
   (about three of them) lies within two. Every sigma stays within the specification's 15 mV, and
   comparators 1 and 7 stay over the architecture's aim of 10 mV (the CI run of commit cc0d35f).

Model
-----

Figures in this section come from the model bench (`signoff sim signoff/iwf.toml model`, schematic
ladder and extracted bank, nominal), or from its wake-up deck run longer, at the corner named.

Tap common mode above 10 mV in steady conversion at ff
   With the input stepping between the centres of codes 3 and 4 at every clock, the worst tap
   pair's difference settled within LSB/16 in 54 ns at ff, but its common mode kept rising long
   after, from 1.5 mV at 76 ns to 12.7 mV 676 ns after the release at ff_1v98_70C. At tt it read
   8.0 mV 476 ns after the release, and at ss 5.6 mV 676 ns after it, both still rising. A
   wake-up time defined by the last decision outside 10 mV therefore had no value at ff. The
   model's wake-up ends at the first decision within tolerance, and the ladder_cm row, read at the
   last decision within 200 ns of en, is not affected. The drift is left open for the ladder.

Search range too narrow for a misplaced trip point
   With t17 and t18 swapped in the bank's port list, comparator 3 trips 73 mV below its threshold
   at tt and 77 mV at ff, beyond the 64 mV that the offset bench's search spans, which would have
   stopped the bench without a figure. The model's search starts from 64 mV and takes seven steps,
   which spans 128 mV either side at the same 1 mV resolution, for about 4 s more at tt.

No INL with a missing code
   Under the same fault the model bench stopped on the INL of the ramp, because a missing code
   had been taken as undefined, and a bench that stops catches no fault. A missing code's centre is
   now its one transition, and the bench reads DNL 1.0 and INL 0.31 LSB at tt with codes 2 and 5
   missing.

Trip points of the offset search inside those of steady conversion
   The offset search starts every step from an operating point, where the taps carry no ripple,
   so the model took trip points for comparators 1 and 7 that lay 8 to 10 mV inside those of
   steady conversion, and 9 of the 128 codes of the sndr row's record differed from the
   transistors' (the design review, finding 14). The model bench now brackets every threshold
   with a fine ramp in steady conversion. Comparators 1 and 7 then trip at -0.156 and +0.156 LSB
   at tt and ff and at -0.125 and +0.156 LSB at ss, and at tt 2 of the 128 codes differ. Both of
   these samples lie 0.002 LSB from comparator 4's threshold on the steepest part of the sine,
   where the pins follow the source about 2 ns late through 1 kOhm and 2 pF, about 0.04 LSB of
   the sine, and the model samples the source itself.

Icarus constructs not supported
   Icarus Verilog 13.0 rejected associative arrays, unpacked array parameters, case on a string
   and the inside operator in the model's parameter reader. The model looks each name up in a
   string array instead.
