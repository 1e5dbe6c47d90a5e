Design review
=============

The plan was reviewed against the requirements before design work started, by working concrete
cases through it at the worst corner. A second reading of the plan and the requirements added the
last row. Each finding below holds for the plan. The fix is in the architecture, and the last column
names the bench or test that covers it. The status column says what that bench showed in the
sign-off run recorded in the README (schematic netlists), or that it does not cover the finding
yet.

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
     - wake and wake_code rows at every corner, release 1 ns before a falling clk edge; ladder
       bench rows ladder_cm and ladder_settle (200 ns after en).
     - met: ready after 301.5 ns at worst, no wrong code, and 1.25 mV of tap common-mode error
       at ss
   * - 2
     - Kickback of seven comparators on each signal pin through 1 kOhm droops the differential
       input by 0.1 V while the first stage integrates, so codes 0 and 7 go missing and SNDR falls.
     - serious
     - 2 pF of cap_mim_m3_1 from each input to vssa inside iwf_adc.
     - convert, missing_codes and dnl rows at every corner; gain_error_pct of the offset bench.
     - met: no wrong or missing code at any corner; the kickback leaves a gain error of 2.0% at
       tt (trip points of comparators 1 and 7 over 6.12 LSB)
   * - 3
     - pd high from power-up leaves every SR latch symmetric, the operating point converges to the
       NOR switching point, and the latches draw microamps at ff.
     - serious
     - The pd bench converts first and enters power-down once with clk high and once with clk low,
       waits 2 us, averages over whole periods, and fails when a latch or decoder node sits between
       10% and 90% of vdda.
     - ipd row at every corner (pd bench, copies a and b).
     - met: 2.9 nA at ff, 1.98 V, 70 C, with no latch or decoder node in the middle band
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
     - not built yet, listed in signoff/pending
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
     - Each sample's whole search runs in one ngspice process, eight steps down to 0.5 mV.
     - time of every bench and sample logged in doc/ci_time.rst.
     - met: one sample's search takes 50 to 70 s, and the whole sign-off 23 minutes on 8 cores
   * - 8
     - Nine falling-edge flops at 20 MHz take about 10 uW, twice the first sequencer budget.
     - moderate
     - The sequencer's share is 10 uW. The sndr bench prints power_vdda_uw and power_vccd_uw.
     - power row (sndr bench).
     - met: 92.4 uW at tt, of which 3.4 uW on vccd
   * - 9
     - The offset and delay limits hold on the extracted bank, but both benches run on the
       schematic bank. Layout wiring that moves the delay from 9 ns to 11 ns would pass unseen.
     - serious
     - The bank is drawn, and both benches run on its extracted netlist in a configuration of kind
       analog with DRC, LVS and these rows, failing when that netlist is missing or older than the
       layout.
     - offset and delay rows on the extracted bank.
     - not built yet: the bank has no layout. The rows run on the schematic meanwhile and the
       extracted case stays open in signoff/pending (bank_layout).
