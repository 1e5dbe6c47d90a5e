Noise estimate
==============

The comparator's noise is an estimate, not a simulation of the clocked circuit. ngspice has no
periodic noise analysis and its devices make no noise in transient, so the noise bench
(benches/noise.py) analyses the first stage at a frozen operating point of its integration phase.
The ladder's noise is a plain .noise of the string, since the ladder is not clocked.

Method
------

Comparator
   A transient of the front end (clock driver, ladder, bank, latches and input capacitors, 1 kOhm
   on each pin) is run once for every comparator, with the input at that comparator's threshold.
   The integration time T runs from clkc rising through vdda/2 to the first latch output rising
   through 10% of vdda, where the second stage starts to regenerate. The node voltages at T/2
   (inp, inn, t13 to t19, xa, xb, tailp and tailn) set up a .noise of the bank with clkc high. xa
   and xb are held at their transient voltages by sources whose currents are sensed, so the
   analysis sees the first stage's differential drain current noise, referred to the differential
   input by the first stage's transconductance. The first stage integrates this current onto xa
   and xb for T, together with the signal, so the input-referred variance is the input-referred
   density S(f) weighted by the integration's response:

   .. math::

      \sigma^2 = \int_{1\,\mathrm{kHz}}^{100\,\mathrm{GHz}} S(f)\,\mathrm{sinc}^2(f T)\,df

   For a white density this is S/(2T), so the noise bandwidth of an integration of length T is
   1/(2T). The bench prints the equivalent white density as well. At tt the flicker noise below
   1 MHz adds 0.9% to sigma.

Tails of the held operating point
   While xa and xb fall at about 0.5 V/ns (tt), the compensation units between them and the tails
   draw current out of tailp and tailn, and the tail switches carry that much less. A held
   operating point has no such current, so its tails sit 5.1 to 6.6 mV (ss), 8.5 to 10.3 mV (tt)
   and 12.7 to 14.8 mV (ff) above the transient's. The noise deck therefore places a current
   source from each tail to vssa and sets it by chord steps on the operating point (a probe of
   1 uA for the slope, then four steps) until the tail sits at its transient voltage. The bench
   fails when a tail is then still more than 10 mV off, or when a tail would need current pushed
   into it, which falling xa and xb cannot give. It prints the largest remaining gap
   (cmp_tail_gap_mv) and the largest current drawn (cmp_tail_injection_ua).

   The currents found are 3.5 to 4.3 uA at ss, 6.6 to 7.7 uA at tt and 10.3 to 11.7 uA at ff. At
   tt, comparator 4 needs 6.6 uA on a tail whose xa and xb fall at 0.48 V/ns, or 13.8 fF, which is
   about the gate capacitance of the tail's two 0.6/1.5 um units in inversion. The estimate hardly
   depends on this current: with the sources left at zero, every comparator's sigma is 0.9% to 1.1%
   higher at each corner (same runs, the final sources set to zero in a copy of the noise deck).

Ladder taps
   A .noise of the ladder alone with en high gives the noise on each tap, integrated from 1 Hz to
   1 THz. The tap's capacitance is Im(Y)/(2 pi f) of the tap at 100 GHz, from an AC analysis in
   the same run. For a network of resistors and capacitors at one temperature the integrated
   noise on a node is exactly kT/C, so the ratio of the two shows that the res_high_po segments
   make noise. With the kit's res_high_po resistors made silent (noisy=0 in a scratch copy of the
   model, tt, ladder alone), t13 reads 1.08 uV against 64.9 uV.

KLU cannot run .noise in ngspice, so the noise deck sets Sparse as its solver. A run takes 8 to
12 CPU seconds a corner.

Results
-------

From ``signoff sim signoff/iwf.toml noise --corner CORNER`` at each corner on commit 07ff359, with
the extracted bank and the other blocks on their schematics. LSB is vdda/16. The worst comparator
is 1 at every corner, with comparator 7 within 0.4%, and the centre comparators have the least.
The outer comparators decide soonest, because at their thresholds they see their own systematic
offset as overdrive.

.. list-table::
   :header-rows: 1

   * - Corner
     - T of the worst comparator (ns)
     - Equivalent white density (nV/rtHz)
     - Comparator sigma (mV)
     - Comparator sigma (LSB)
     - Comparator 4 sigma (mV)
   * - tt_1v80_27C
     - 2.31
     - 55.8
     - 0.82
     - 0.0073
     - 0.78
   * - ss_1v62_0C
     - 3.33
     - 61.3
     - 0.75
     - 0.0074
     - 0.69
   * - ff_1v98_70C
     - 1.84
     - 55.7
     - 0.92
     - 0.0074
     - 0.89

T of the centre comparator is 2.53 ns at tt, 3.87 ns at ss and 1.94 ns at ff. Every corner is
below the architecture's budget of LSB/20 (0.05 LSB) by a factor of six. On the schematic bank
(``--schematic`` at tt, same commit) T is 1.65 ns and sigma 0.95 mV, because xa and xb carry
less capacitance there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tap noise, t13 to t19 but t16 (uV rms)
     - kT/C (uV rms)
     - Tap capacitance (pF)
     - Ratio
     - t16 ratio
   * - tt_1v80_27C
     - 51.09 to 51.10
     - 51.10
     - 1.587
     - 0.9998 to 1.0001
     - 0.970
   * - ss_1v62_0C
     - 45.98 to 46.02
     - 46.01
     - 1.781
     - 0.9993 to 1.0003
     - 0.962
   * - ff_1v98_70C
     - 58.11 to 58.12
     - 58.12
     - 1.403
     - 0.9998 to 1.0000
     - 0.976

t16 reads below kT/C because its capacitance depends on the frequency at which it is read
(Design notes, Benches). The tap noise lies below about 1 MHz and is frozen during a decision, so
it acts as a slowly moving offset of about 0.07 mV rms on a tap pair (0.0006 LSB at tt).

The row cmp_noise holds the worst comparator's sigma to 0.05 LSB at every corner, and the row
tap_noise_ratio holds the ratio of the tap furthest from kT/C between 0.9 and 1.1.
