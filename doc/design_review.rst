Design review
=============

The plan was reviewed by reading before any circuit was designed. Each finding
below names the case that failed, its severity, the change made to the plan and
what now shows the case. A second set of cases, also found by reading, follows
the first. A case marked pending has no bench that shows it yet, and stands in
``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The integrator gain is 1/(1 + G/(wu Cint)). With G = 1e-4 S on col and
       a 20 MHz OTA the gain is 28 % low.
     - serious
     - OTA unity-gain frequency of 160 MHz or more, compensated for the
       integrate-mode divider; series resistor in the reset path.
     - column bench (gain error), ota_loop, ota_gain
   * - 2
     - An OTA offset leaves the two bolometers at unequal bias, so a common
       change leaks through as 2 Vos / 0.3 V; 2 mV gives 37 dB.
     - serious
     - OTA offset 1 mV at 3 sigma and 0.5 mV systematic; auto-zero rejected
       because of its kT/C.
     - substrate bench; ota_gain (systematic offset)
   * - 3
     - Row gates at 0.45 V conduct through their NMOS alone at ss_cold, and the
       pixel and blind currents flow in opposite directions; 500 Ohm gates give
       25 dB.
     - serious
     - Gates of 330 Ohm or less at ss_cold, drops within 0.3 mV; 31 unselected
       gates on col in every loop bench.
     - rowsel bench; substrate bench
   * - 4
     - Self-heating of 25 mK a read carries into the next read of the same
       pixel and bends a ramp read in one transient.
     - serious
     - Every read of a pixel is its own transient, starting at substrate
       temperature.
     - vencol/bench.py (one ngspice run a read) in every column bench
   * - 5
     - A corner read with no trim code sits 150 mV per mV of offset away from
       vclamp, outside the buffer range.
     - serious
     - Every column bench finds its own trim code first; buffer linear from
       0.16 to 0.50 V at ss_cold.
     - vencol/bench.py trim search; buffer_range
   * - 6
     - A fixed wake length could not measure settling, and the first crossing
       inside 1 mV was taken as settled; the DAC was never exercised.
     - serious
     - twake on pins; the figure is the smallest wake after which every longer
       wake stays within 1 mV, at codes -63, 0 and +63; a sweep that never
       settles fails.
     - wake bench; tests/test_measure.py (ringing and flat series)
   * - 7
     - A trim search that re-reads the deck can change the mismatch sample
       between its steps.
     - serious
     - Icarus under d_cosim runs once a process, so each read is its own
       ngspice run; every run of a bench shares the header and seed that
       signoff writes, so the mismatch sample stays the same.
     - column bench (column.repeat_mv, the kept code read again in a new run);
       the trim bench's 30 samples differ
   * - 8
     - .noise with the reset open has no DC operating point and reads low.
     - serious
     - .noise of each block at defined DC points, folded by the read.
     - noise bench; tests/test_measure.py (5 nV per root hertz gives 0.27 mV)
   * - 9
     - sel fell while out still tracked the reset level, moving out by
       (I pixel - I blind) Rrst.
     - minor
     - sel stays on until sleep.
     - rtl/vencol_seq.sv; column bench
   * - 10
     - Clamp and bleed leakage at ff_hot droops cds by 7.5 mV before the
       sample.
     - minor
     - Leakage budget of 0.3 mV over the valid window; short, long-channel
       switches.
     - hold bench; ramp bench at ff_hot
   * - 11
     - The DAC noise left out its bias current's own noise.
     - minor
     - DAC noise simulated with the bias block feeding it.
     - noise bench
   * - 12
     - A binary search stops a whole step from zero, 22.6 mV against 30 mV.
     - minor
     - Keep the nearer of the two codes around zero.
     - vencol/bench.py trim search; tests/test_bench.py; trim bench
   * - 13
     - The sequencer had no reset, and valid fell on the edge where pd rose.
     - minor
     - rst_n asynchronous into sleep; valid ends a cycle before pd.
     - rtl/vencol_seq.sv; seq_bench (pending)
   * - 14
     - Sub-mV figures sit near ngspice's default tolerance.
     - minor
     - reltol of 1e-5 in the ramp, substrate and column benches.
     - the halving run is pending

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - At codes -63 and +63 with a +delta input, the DAC's 945 nA drives the
       OTA to a rail, so every wake reads the same clipped value and a slow DAC
       passes.
     - serious
     - At each code the pixel is offset against the settled DAC current and
       trimmed onto the target by a first long read; any wake read outside
       +/-0.15 V fails.
     - wake bench; tests/test_post.py
   * - 16
     - Bolometers held at 20 kOhm at every corner hide the 85 C load: with a
       TCR of -0.02 per K the bolometer is 6.3 kOhm at 85 C and 51 kOhm at
       -20 C, so G and the OTA noise share triple at ff_hot.
     - serious
     - The bench bolometers follow substrate temperature from 20 kOhm at 27 C
       in every bench and in every folding. The OTA was rebudgeted to
       1e9 rad/s at every corner; the noise row stays open at ff_hot.
     - benches/include/fixture.inc; vencol/noise.py; ota_loop
   * - 17
     - The noise row judged codes 0 and 8 only, while the shared bias noise
       grows with code up to 63.
     - serious
     - The noise bench also folds the DAC with its bias at -63 and +63, and
       the largest total of the four codes is a row of its own
       (noise_full_code, 1 mV).
     - noise bench; tests/test_noise.py
