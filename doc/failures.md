# Design failures

Each entry is a failure met while the column was designed, with its cause and the fix that was made.

## Sequencer under co-simulation

**The sequencer counted two clock edges for each one.** The adc_bridge had separate low and high thresholds, so a 1 ns input edge passed through an unknown state, and Verilog takes 0 to X and X to 1 as two rising edges. Fix: one threshold (in_low = in_high = 0.6 V) on every bridge into the sequencer.

**ngspice crashed on the first co-simulated deck.** The bridge's analog list had one node more than its digital list. Fix: the lists were made equal; a crash of this kind is now the first thing checked on a new bridge.

**A read request was lost after reset.** The request fell while the reset synchroniser was still releasing, so the sequencer never saw it. Fix: the fixture raises read 300 ns after rst_n.

**A second transient in one ngspice run failed.** Icarus under d_cosim runs once a process ("This VVP simulation has already run and can not be reused"), so a trim search of several transients in one deck cannot work. Fix: every read is its own ngspice run, driven by vencol/bench.py with the same header and seed, so the mismatch sample stays the same across the reads of a bench.

**Reads took about a minute each.** The bench clock's analog edges made ngspice take a dozen steps at each edge, 60 % of all steps, and a 1 ns print step held the maximum step at 1 ns. Fix: the clock is a digital d_osc, which reaches only the sequencer; the maximum step is 4 ns. A read at tt now takes about 18 s.

**No operating point converged at ss_cold.** Gmin and source stepping failed and the transient fallback stopped with "timestep too small", with the column asleep and with it awake; the bolometer model's exponent and the floating col, cds and out nodes in power-down made it worse. Fix: col is parked at vref in power-down (xpark in core), the bench's next stage ties out to vclamp through 10 MOhm, the bolometer's thermal node is clamped inside its exponent, and every read starts from zero with uic and powers up during the 500 ns before the read request.

**A read aborted with "time reversal in Icarus Shim VPI".** With a 10 ns maximum step, ngspice rejected a step just after a sequencer event, and Icarus cannot go back in time. Fix: a 4 ns maximum step, and a read that still meets it is repeated at 3, 2 and then 1 ns. Most reads at ff_hot and every read at reltol 1e-5 still met it, at 100 ns, where a clock edge fell inside the power-up transient, and ran again at 1 ns. Fix: the clock starts at 300 ns, once the column has powered up; a read at ff_hot then runs at 4 ns in 28 s instead of about 50 s, with the same result. Reads at reltol 1e-5 (ramp and substrate benches) still step back just after the wake starts at 550 ns; one such read at tt ran in 34 s at a 3 ns step against 51 s at 1 ns, within 0.5 uV of it.

**The wake bench read clipped values at codes -63 and +63.** The pixel offset that should cancel the DAC came from the search's slope between codes 0 and -16, but the DAC's full code delivers about 1.5 times that slope times 63, so the first reads sat at a rail; a secant step between two clipped reads then set the pixel's conductance change to -186. Fix: the pixel is walked onto its target by reads at a 4 us wake, doubling the step while the reads stay on one side and closing a bracket by false position, or by halving where an end is clipped; a walk that fails to land stops the bench.

**The wake bench failed at ss_cold on a read it should not judge.** At code +63 the 0.5 us wake read 0.18 V, outside full scale, because the DAC had not settled, and the bench failed every read outside full scale. Fix: the settled (20 us) read at each code must lie inside full scale, since a clipped reference is what would hide a slow DAC; an early read may leave full scale, and is judged unsettled like any other far from the reference.

## Integrator

**The first OTA lost gain at ff_hot (59 dB) and missed 1e9 rad/s.** Its NMOS second stage set the first-stage output near 0.3 V and squeezed the NMOS cascode and mirror into their low-Vds region, where sg13_lv NMOS devices have an intrinsic gain of only 20 to 35. Fix: a folded-cascode first stage into a PMOS second-stage driver, which puts the first-stage output near 0.75 V.

**The OTA could not reach 1e9 rad/s with 60 degrees of margin.** With the input pair on col the integrating feedback factor was 0.42, so the loop crossed near the output pole. Fix: 8 pF of ballast on col (feedback factor about 0.15) and a 0.42 pF Miller capacitor. The bandwidth term of the gain error, G/(wu Cint), does not depend on the col capacitance.

**The reset loop had 43 degrees, and 58 degrees after the ballast.** The reset resistor with Cint and the col capacitance puts a lagging pole-zero pair below the crossing. Fix: 60 kOhm moves the pair lower; the reset loop now has 61.7 degrees at tt.

**The cascode gate biases drifted 0.14 V across corners.** They came from NMOS diodes, which follow threshold and temperature rather than the input level. Fix: rppd drops carrying a fixed share of the bias current.

**The Miller zero sat on the wrong side of the crossing.** 2.6 kOhm put it at 1.1e9 rad/s (14 degrees of margin). Fix: a zero resistor that places the zero on the output pole, 11 kOhm with the final Miller capacitor.

## Buffer, hold and row gates

**The buffer latched at vdd.** The feedback went to the wrong input device. Fix: the output drives the mirror-side device of the pair.

**The pixel and blind row gates differed by 32 Ohm at ss_cold.** Their NMOS devices have their sources on opposite sides. Fix: NMOS widened from 20 um to 26 um, now 19 Ohm apart with drops 0.14 mV apart.

**The hold bench started cds at 0.77 V.** `.ic` with `uic` left the coupling capacitor uncharged while vo stepped. Fix: the bench precharges cds through switches that open before the measurement.

## Bias and trim DAC

**The start-up device never turned off, and the bias ran at twice its current.** Its gate's pull-up was stronger than its pull-down. Fix: two long pull-up devices in series and a stronger pull-down.

**The bias woke 0.25 us late.** The start-up gate was clamped low in power-down and charged through the weak pull-up. Fix: precharge it high while down.

**The DAC output started 0.3 us late.** Its gate lines started at the near rail and slewed on the 1 uA reference. Fix: each line is parked at the far rail in power-down and each diode closes through a drain switch.

**The DAC's LSB is 19 nA at tt, 12 nA at ss_cold and 28 nA at ff_hot, and its two signs differ by 12 %.** The references sit at their gate voltage while the units sit near 0.45 V and 0.75 V, so drain-induced barrier lowering changes the ratio; the beta-multiplier current is close to PTAT. Not fixed: the trim search measures the actual step, so the trimmed offset holds, but a drain-regulated reference and a flatter bias current are needed.

**At ff_hot the trim search kept a code 32 mV from zero (column bench).** The step from code 0 to code -1 is about 50 mV there against about 20 mV for the other steps, because the sink array leaks about 24 nA at code 0, and the search assumes a straight transfer around the estimate. Not fixed: the reads stay inside full scale, and the trimmed-offset row is judged at tt only.

## Noise

**The readout noise is 4.9 mV against 1 mV (noise bench, tt, schematic).** Flicker noise of the OTA's NMOS folding sinks gives 3.2 mV, and the DAC's small units give 3.6 mV at code +63. Not fixed: see signoff/pending.

The first attempt at the noise row was made on copies of the OTA and the DAC and did not reach 1 mV, so neither copy replaced the circuits:

- OTA: a per-device split of .noise showed the PMOS cascode mirror (65 % of the noise power) and the NMOS folding sinks (28 %) ahead of the input pair. Degenerating the sinks (5 kOhm rppd) and the mirror (18 kOhm, bypassed by 1 pF) brought the OTA's share from 3.24 mV to 1.18 mV at tt, but cut the DC gain at ff_hot to 76.9 dB, below the 80 dB the INL needs. The pair's own flicker and its 9 nV per root hertz of white noise then give 0.95 mV. PMOS flicker here is about 5.4e-9 V2 um2 at 0.1 Hz against 1.8e-9 to 2.6e-9 for NMOS in weak inversion, so an NMOS-input pair would be quieter for the same area.
- DAC: shortening its mirror chain and resizing the units brought its own noise from 1.85 mV to 0.64 mV at code +63, but the bias block's core devices (three 2 um by 2 um devices in deep weak inversion) add about 2.9 mV there, because every mirror copies their noise in proportion to the code. The DAC at +63 reached 2.99 mV against 3.6 mV.
- At ff_hot the bench bolometers are 6.3 kOhm, so G, and with it the OTA's share, is 3.2 times that at tt.
