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
   (inp, inn, t13 to t19, xa and xb) set up a .noise of the bank with clkc high. xa and xb are held
   at their transient voltages by sources whose currents are sensed, so the analysis sees the
   first stage's differential drain current noise, referred to the differential input by the
   first stage's transconductance. The tail voltage of that operating point must lie within
   10 mV of the transient's. The first stage integrates this current onto xa and xb for T,
   together with the signal, so the input-referred variance is the input-referred density S(f)
   weighted by the integration's response:

   .. math::

      \sigma^2 = \int_{1\,\mathrm{kHz}}^{100\,\mathrm{GHz}} S(f)\,\mathrm{sinc}^2(f T)\,df

   For a white density this is S/(2T), so the noise bandwidth of an integration of length T is
   1/(2T). The bench prints the equivalent white density as well. At tt the flicker noise below
   1 MHz adds 0.5% to sigma.

Ladder taps
   A .noise of the ladder alone with en high gives the noise on each tap, integrated from 1 Hz to
   1 THz. The tap's capacitance is Im(Y)/(2 pi f) of the tap at 100 GHz, from an AC analysis in
   the same run. For a network of resistors and capacitors at one temperature the integrated
   noise on a node is exactly kT/C, so the ratio of the two shows that the res_high_po segments
   make noise. With the kit's res_high_po resistors made silent (noisy=0 in a scratch copy of the
   model, tt, ladder alone), t13 reads 1.08 uV against 64.9 uV.

KLU cannot run .noise in ngspice, so the noise deck sets Sparse as its solver. A run takes 5 to
6 CPU seconds a corner.

Results
-------

From the noise bench of the sign-off run of ``.ci/run`` in a fresh clone of commit 5e7612b, which
read the same figures as ``signoff sim signoff/iwf.toml noise`` at each corner on commit 4648ee6,
with the extracted bank and the other blocks on their schematics. LSB is vdda/16. The worst comparator
is 7 at every corner, with comparator 1 within 0.1%, and the centre comparators have the least.
The outer comparators decide soonest, because at their thresholds they see their own systematic
offset of 6 to 13 mV as overdrive.

.. list-table::
   :header-rows: 1

   * - Corner
     - T of the worst comparator (ns)
     - Equivalent white density (nV/rtHz)
     - Comparator sigma (mV)
     - Comparator sigma (LSB)
     - Comparator 4 sigma (mV)
   * - tt_1v80_27C
     - 1.38
     - 55.6
     - 1.06
     - 0.0094
     - 1.00
   * - ss_1v62_0C
     - 1.94
     - 61.0
     - 0.98
     - 0.0097
     - 0.90
   * - ff_1v98_70C
     - 1.12
     - 55.5
     - 1.17
     - 0.0095
     - 1.12

T of the centre comparator is 1.54 ns at tt, 2.32 ns at ss and 1.21 ns at ff. Every corner is
below the architecture's budget of LSB/20 (0.05 LSB) by a factor of five. On the
schematic bank (``--schematic`` at tt) T is 0.90 ns and sigma 1.25 mV, because xa and xb carry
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
     - 64.90 to 64.92
     - 64.92
     - 0.983
     - 0.9997 to 1.0001
     - 0.977
   * - ss_1v62_0C
     - 58.35 to 58.41
     - 58.40
     - 1.106
     - 0.9992 to 1.0002
     - 0.966
   * - ff_1v98_70C
     - 73.89 to 73.90
     - 73.90
     - 0.867
     - 0.9998 to 1.0001
     - 0.986

t16 reads below kT/C because its capacitance depends on the frequency at which it is read
(Design notes, Benches). The tap noise lies below about 1 MHz and is frozen during a decision, so
it acts as a slowly moving offset of about 0.1 mV rms on a tap pair (0.001 LSB).

The row cmp_noise holds the worst comparator's sigma to 0.05 LSB at every corner, and the row
tap_noise_ratio holds the ratio of the tap furthest from kT/C between 0.9 and 1.1.
