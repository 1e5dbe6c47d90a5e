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
   The first generated schematic had the PMOS pins the wrong way round, because the kit's pfet
   symbol has its source on top. The generator now places pins by device type.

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

Clock driver
------------

Power-down current of 265 nA at ff 1.98 V 70 C
   pfet_01v8 at L = 0.15 um leaks about 31 nA/um there, against 0.05 nA/um at 0.2 um. Every PMOS
   of the driver is now 0.2 um long, which leaves 0.40 nA.

Edges of 608 ps at ss
   The first sizing was too small for seven comparator clocks. Upsizing gave 324 ps rise and
   229 ps fall at ss, 1.62 V, 0 C, against the 200 ps budget, at 23 uW at tt against 20 uW.
   Edge speed and power are not both met yet.

g shorted to s in the first drawing
   In the redrawn iwf_clkdrv the label that brings s into the gate latch sat exactly on the corner
   of the wire that takes g to the clock NAND, so xschem joined the two nets. The same netlist
   comparison as for the latch caught it, and the s label now hangs below the latch's s bus.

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
   Its res_generic_po model is missing in ngspice. The netlist converter ties the tie cell's nets
   to vccd and vssd and drops the cell.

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

No decision at 0.1 mV at ff, 1.98 V, 70 C with high passives
   In the crossings run (`make crossings` on commit e96c17f, delay bench at ff_rchigh_1v98_70C,
   schematic) comparators 1 and 3 made no decision in the falling test at 0.1 mV, so the bench
   exited and the delay row had no value. The search, run with the history of a rising output,
   bracketed comparator 1's trip point between -7.000 mV (low) and -6.875 mV (high) from its
   threshold, and the falling test at -7.0375 mV, entered from the other side, still decided high.
   With the other history the trip point therefore sits at least 37.5 uV lower, more than the
   bench's margin at 0.1 mV. Every 1 mV decision in the same run was made, the slowest in 1.09 ns
   (comparator 5, rising). The row stays open until the bench searches each side with its own
   history or keeps the 1 mV figure when a 0.1 mV step fails.
