Design review
=============

The plan was reviewed by reading before any circuit was designed. Each finding
below names the case that failed, its severity, the change made to the plan and
what now shows the case: a bench of signoff/vencol.toml (run in CI at tt,
ss_cold and ff_hot unless it says otherwise), a record of sweeps/ made by a
make target outside CI, or a test. The change to a chopped integrator was
reviewed the same way, and four cases met while the first cut was used close
the page (U1 to U4). A part of a case that no run shows is said so in its row.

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
     - column bench (function rows); ota_loop (phase margin at the upper
       crossing); ota_gain's unity-gain frequency at the three corners in
       sweeps/blocks.md and at the crossings in sweeps/crossings.md
   * - 2
     - An OTA offset leaves the two bolometers at unequal bias, so a common
       change leaks through as 2 Vos / 0.3 V; 2 mV gives 37 dB.
     - serious
     - OTA offset 1 mV at 3 sigma and 0.5 mV systematic; auto-zero rejected
       because of its kT/C.
     - substrate bench (one run a corner, no mismatch); ota_gain's systematic
       offset at the three corners in sweeps/blocks.md. No run reads the
       rejection over mismatch samples.
   * - 3
     - Row gates at 0.45 V conduct through their NMOS alone at ss_cold, and the
       pixel and blind currents flow in opposite directions; 500 Ohm gates give
       25 dB.
     - serious
     - Gates of 330 Ohm or less at ss_cold, drops within 0.3 mV; 31 unselected
       gates on col in every loop bench.
     - rowsel bench's incremental resistance at the three corners in
       sweeps/blocks.md and at the crossings in sweeps/crossings.md; the
       substrate bench, which holds the effect of the two gates' difference.
       No run measures the pixel and blind gates' drop and resistance
       against each other.
   * - 4
     - Self-heating of 25 mK a read carries into the next read of the same
       pixel and bends a ramp read in one transient.
     - serious
     - Every read of a pixel is its own transient, starting at substrate
       temperature.
     - every column bench: vencol/bench.py runs each read as its own ngspice
       transient from sleep
   * - 5
     - A corner read with no trim code sits 150 mV per mV of offset away from
       vclamp, outside the buffer range.
     - serious
     - Every column bench finds its own trim code first; buffer linear from
       0.16 to 0.50 V at ss_cold.
     - the trim search of every column bench; buffer_range at the three
       corners in sweeps/blocks.md (out - in within 1 mV of its value at
       0.33 V over the whole 0.10 to 0.60 V sweep; the band where the slope
       is within 0.1 % of one is recorded too, and is narrower at ff_hot)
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
     - sweeps/odd_tint.log (four mismatch samples at tt, the kept code of
       tint 40 read again in a run of its own, repeat_tint40_mv, while the
       samples' zero reads differ); the trim bench's 30 samples differ in
       trim.vos_input_mv
   * - 8
     - .noise with the reset open has no DC operating point and reads low.
     - serious
     - .noise of each block at defined DC points, folded by the read.
     - noise bench (the OTA held at three output levels in each chop state);
       tests/test_measure.py (5 nV per root hertz gives 0.27 mV)
   * - 9
     - sel fell while out still tracked the reset level, moving out by
       (I pixel - I blind) Rrst.
     - minor
     - sel stays on until sleep.
     - seq_bench, which checks sel against the phase table in every cycle of
       every read
   * - 10
     - Clamp and bleed leakage at ff_hot droops cds by 7.5 mV before the
       sample.
     - minor
     - Leakage budget of 0.3 mV over the valid window; short, long-channel
       switches.
     - hold bench at the three corners in sweeps/blocks.md (0.023 mV at
       ff_hot) and at the crossings in sweeps/crossings.md; ramp bench at
       ff_hot
   * - 11
     - The DAC noise left out its bias current's own noise.
     - minor
     - DAC noise simulated with its reference feeding it.
     - noise bench (the DAC at codes 0, 8, +63 and -63)
   * - 12
     - A binary search stops a whole step from zero, 22.6 mV against 30 mV.
     - minor
     - Keep the nearer of the two codes around zero.
     - vencol/bench.py trim search; tests/test_bench.py; trim bench
   * - 13
     - The sequencer had no reset, and valid fell on the edge where pd rose.
     - minor
     - rst_n asynchronous into sleep; valid ends a cycle before pd.
     - seq_bench (rows sequencer_bench, sequencer_reset and
       sequencer_reset_state; pd is checked to rise a cycle after valid falls
       in every read)
   * - 14
     - Sub-mV figures sit near ngspice's default tolerance.
     - minor
     - reltol of 5e-5 in the ramp and substrate benches, where halving it
       moves each figure by less than a tenth of its limit; 1e-4 elsewhere.
     - sweeps/records.log: both benches at 2.5e-5 at tt (INL 0.0140 against
       0.0191 %, common change -0.009 against -0.015 mV), run on the bias
       core before it moved to rppd

Review of the chopped integrator
--------------------------------

The first cut's readout noise (3.33 mV at tt and 10.6 mV at ff_hot) led to a
chopped first stage in the OTA, a noise budget split by temperature, a trim DAC
on its own reference and a CI budget counted in core-minutes. That change was
reviewed by reading in the same way, against the specification, the revised
plan and the first cut's files.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - A B B A counted from the start of integration leaves tint 42 ending in
       state B, with the last toggle on the edge where the clamp opens, so the
       CDS compares a B level with an A reset level (about 5 mV at out). An odd
       tint leaves an unpaired cycle, G Vos 100 ns / Cint at vo.
     - serious
     - chop is counted back from the end of integration, so every tint ends
       in a whole A cycle and even tints balance; the odd-tint residue is
       stated.
     - seq_bench (the chop pattern at tint 41, 42 and 43); tests/test_noise.py
       (pattern, tint 41 residue); column reads at tint 40, 42 and 43 in
       sweeps/records.log, without mismatch; reads at tint 41 and 43 over four
       mismatch samples, with the code of tint 40 and with their own, in
       sweeps/odd_tint.log
   * - 16
     - The white-noise budget did not fit the power row: the pair alone is
       4.0 nV per root hertz at 1.6 mS and 85 C, the chopped sinks and the
       switches add to it, and 1.6 mS at 85 C costs the column 294 to 325 uW.
     - serious
     - e_n counts every device and switch (4.4 nV at 85 C); the OTA bias
       was made to rise with temperature (rhigh), which the specification
       does not allow, so the bias core is rppd again and the row stays open
       at ff_hot.
     - noise bench at ff_hot (open, signoff/pending); power bench at tt
   * - 17
     - At 85 C the finite-gain error is G Tint / (2 Cint A), so an A that
       halves across the swing gives 122/A of INL, 1.22 % at A = 1e4.
     - serious
     - DC gain of 82 dB or more over vo = 0.25 to 0.65 V at ff_hot, unless
       the ramp bench there shows the INL within half its limit.
     - ramp bench at ff_hot; ota_gain at the three corners in
       sweeps/blocks.md and at the crossings in sweeps/crossings.md
   * - 18
     - The CI budget did not close: about 460 reads at 25 core-seconds, and
       about 115 minutes on a 2-core machine.
     - serious
     - CI counted in core-minutes (180 at most), reads counted per bench and
       corner, a three-read trim search, seven wake points, reads of one bench
       side by side.
     - the README's record of the last whole run
   * - 19
     - A reset resistor of a few kOhm leaves a lagging pole-zero pair just
       below the crossing (about 17 degrees at 3 kOhm).
     - minor
     - 60 kOhm in series with the reset gate.
     - ota_loop and core_loop in reset
   * - 20
     - The wake budget let col settle to 6 uV (2.9 mV at out at 85 C) and the
       DAC to 0.05 % of full code (0.71 mV).
     - minor
     - col to 2 uV and the DAC to 0.02 % at full code.
     - wake bench at ff_hot; dac bench (dac.settle_us, printed in CI and held
       to 0.5 us at the crossings in sweeps/crossings.md)
   * - 21
     - Chopper 1 moves the pair's gate capacitance between col and vref five
       million times a second, a switched conductance whose noise (about
       0.15 mV) was not counted.
     - minor
     - Its own term in the noise estimate: each toggle moves a kT/C charge
       sample of each side's gate onto col.
     - noise bench (chopper_gate_mv); tests/test_noise.py
   * - 22
     - The chopper residue did not scale with G, and the DAC's full-code noise
       grew with an LSB bounded only at tt.
     - minor
     - The residue scales with G; the LSB is held within 25 % at every
       corner, and the DAC's term is folded at full code.
     - noise bench (noise_full_code, the DAC at +63 and -63); dac bench
       (dac_lsb rows)
   * - 23
     - With the pair chopped, the zero-code read no longer carries the pair's
       offset, so the reported input offset before trim means something
       else.
     - minor
     - The datasheet states what remains in it: the row gates, the DAC at
       code 0, the clamp's charge and the chopper's residue.
     - trim bench (trim.vos_input_mv)
   * - 24
     - A dark read (tint 0) opened the reset and the clamp on the same edge,
       so it was not the reset level alone.
     - minor
     - T1 keeps rst high when tint is 0.
     - seq_bench (dark reads at twake 0, 5 and 20, rst checked high through
       T1)

Cases found in use
------------------

These cases were met by running the first cut as a user would.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - At codes -63 and +63 with a +delta input, the DAC's 945 nA drives the
       OTA to a rail, so every wake reads the same clipped value and a slow DAC
       passes.
     - serious
     - At each code the pixel is walked onto the target by reads at a 3 us
       wake, and the settled read (10 us wake) at each code must lie inside
       +/-0.15 V, since a clipped reference would hide a slow DAC; an early
       read may leave full scale.
     - wake bench; tests/test_post.py
   * - U2
     - Bolometers held at 20 kOhm at every corner hide the 85 C load: with a
       TCR of -0.02 per K the bolometer is 6.3 kOhm at 85 C and 51 kOhm at
       -20 C, so G and the OTA noise share triple at ff_hot.
     - serious
     - The bench bolometers follow substrate temperature from 20 kOhm at 27 C
       in every bench and in every folding. The OTA was rebudgeted to
       1e9 rad/s at every corner; the noise row stays open at ff_hot.
     - every column bench (benches/include/fixture.inc); the noise bench's
       fold (vencol/noise.py); ota_loop's bolometer load
   * - U3
     - The noise row judged codes 0 and 8 only, while the shared bias noise
       grows with code up to 63.
     - serious
     - The noise bench also folds the DAC with its bias at -63 and +63, and
       the largest total of the four codes is a row of its own
       (noise_full_code, 1 mV).
     - noise bench; tests/test_noise.py
   * - U4
     - The datasheet's three-read trim keeps code 0 when the code-0 read is
       clipped: at 27 C, blind 5.95 % above the pixel, codes 0 and +16 both
       read -308 mV.
     - serious
     - The datasheet gives the whole search.
     - sweeps/trim_range.log
