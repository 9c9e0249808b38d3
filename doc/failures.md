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

**At ss_cold most reads of the column on the extracted core stepped back past a sequencer event.** The reports came at a clock edge about 50 ns after a chop toggle, while col still rang, at a 4 ns and a 2 ns maximum step; every such read ran again at 1 ns, about four times as long. Fix, in part: a run is now stopped at the first report of a time reversal, so a failed attempt costs only the time up to it, and the steps tried are 4, 2 and 1 ns. A clock with its falling edge moved (duty 0.05 and 0.95) still stepped back. The cause and its fix are in the next entry.

**Reads still stepped back at ss_cold, and some wake reads at tt, at a 4 ns step.** d_cosim hands the sequencer's new outputs to ngspice with its delay (1 ns by default); when the step that carries a clock edge has run past the edge by more than that delay, d_cosim cuts the step back to just after the edge, and Icarus, which has already run to the end of the step, reports a time reversal. A time point placed 0.5 ns after every rising edge (a marker source) stopped it but cost 20 % more iterations. Fix: the sequencer's d_cosim delay is 12 ns, longer than the largest step, so a step never runs past new outputs by more than their delay; the outputs move 12 ns after each edge, all alike. No read of a tt or ss_cold deck that had stepped back did so again, and the maximum step went from 4 to 10 ns: a read with a 20 us wake took 31 % fewer iterations (15 814 against 22 791, ss_cold) and a 7 us read 9 % fewer, reading within 0.03 mV of the 4 ns run. At ff_hot a 10 ns step can stop with "timestep too small" as the column wakes, so such a read runs again at 4 ns.

**Reads at a 10 ns step stalled with "timestep too small" at 613 ns, as the column woke, at every corner.** The ramp and substrate reads at tt and ss_cold and any read at ff_hot stalled there, and each bench then ran all its reads at 4 ns, about a tenth slower. The node named moved with what was tried: vd, then vb once vd had 1 pF, then vref once the bolometer supplies were ideal sources; 40 Newton iterations a step (itl4) stalled at the same time. The step that carries the sequencer's wake edge (612 ns, 12 ns after its clock edge) had started about 10 ns before it. Fix: a source in the fixture puts time points at 605, 612, 613 and 620 ns; the stalled read (ramp, tt, reltol 5e-5) then ran through at 10 ns, and the column bench at ff_hot ran its five reads at 10 ns (gain error -6.52 %, as before).

**A read took 46 s once the chopper's driver switched, against 32 s without it.** The cosimulated sequencer makes ngspice cut its truncation-error factor (trtol) from 7 to 1 for every analog node, so each of the 20 chop toggles in a read left a long run of small steps. Fix: the read decks set xtrtol=7, which keeps the usual factor; a read at tt took 35 s and moved by 16 uV. A larger maximum step (8 or 10 ns) failed with "timestep too small" at the start of the read, and reltol 3e-4 saved only 3 s, so neither was kept.

**The trim search stopped with "the DAC moves the output the wrong way" on a column whose zero read was clipped.** Its second read, 16 codes away, was still clipped, so the slope between the two reads was wrong. Fix: a clipped read only tells on which side zero lies, so the step toward zero doubles (16, 32, 63 codes) while the reads stay clipped, a bracket of clipped reads is halved, and the slope comes from two reads inside full scale; a column whose full code still reads clipped fails with the DAC's range named. A start inside full scale now takes three reads, the second placed by the nominal step of 24 mV a code.

**A whole clean-clone .ci/run took 306 core-minutes, against 180.** Most reads at ss_cold ran again at a 1 ns step after stepping back past a sequencer event. The attempts, each a whole .ci/run on a clean clone:

| attempt | change | core-minutes | wall (8 cores) |
|---|---|---|---|
| 1 | the sequencer's 12 ns delay and a 10 ns largest step (the entry above), the model bench added | 222 | 38.4 min |
| 2 | a bench's reads one at a time, since signoff already runs one bench a core (twelve copies of one read on eight cores took 28 % more CPU time each than one alone: 63 s against 49 s); the trim search's second code one code away at least (2.0 reads a sample instead of 2.4); a ramp of 15 reads spaced to full scale instead of 17 | 187 | 30.3 min |
| 3 | time points at the wake edge, so that no bench falls back to a 4 ns step (the entry on the stall at 613 ns); ramp and substrate reads at reltol 5e-5 instead of 1e-5; the fixture's seven kit buffers on the static code pins replaced by their output resistance, which took a fifth of a read's time (25.8 s against 32.7 s alone, the read 0.03 mV apart); the settled wake read at 100 cycles instead of 200 | 184 | 36.7 min |

Attempt 1 ran while two other simulations shared the machine. A second run of attempt 2's design, with only documents changed and the same figures, took 238 core-minutes and 38.8 minutes with nothing else running, so the machine's own speed moves the count by a quarter. In attempt 2 the 262 column reads took 164 of the 187 core-minutes by the times of their logs: ramp and wake 47 each, trim 32, the model bench's reads 17, substrate 13 and column 8. A ramp read at reltol 1e-5 takes 23 507 Newton iterations against about 12 500 for a read at 1e-4, and spends 8 % of its time points in the power-up from zero before the read starts.

In attempt 3 a ramp read at reltol 5e-5 took 21.5 s of CPU time alone (2.3 s of it before the read request), and the same deck took 33.8 s alone six hours later on the same machine. One to four copies of a deck at once took the same CPU time each as one alone, and eight copies 1.39 times as much. The same commit took 184 core-minutes on 8 cores and 180 core-minutes in 91.1 minutes on 2 cores alone (taskset -c 0,1). Two changes to a read were tried on one ramp read at tt and not kept: the sequencer reset at 1 ns, so that the column powers up asleep and the request comes 200 ns earlier, saved 1 % (23.5 s against 23.8 s), and a 25 ns sequencer delay with 20 ns steps in the quiet phases saved another 2 %. In that run the wake bench ended last, 33.5 minutes in, because the lock's row order starts it after the 30 trim samples; with the wake and model benches reading three at a time, the next run (commit 498e36a) took 28.7 minutes and 196 core-minutes, and a run of the same benches three hours later (commit 56d58cb) 32.4 minutes and 221 core-minutes, all with identical figures. Not fixed: see signoff/pending.

## Integrator

**The first OTA lost gain at ff_hot (59 dB) and missed 1e9 rad/s.** Its NMOS second stage set the first-stage output near 0.3 V and squeezed the NMOS cascode and mirror into their low-Vds region, where sg13_lv NMOS devices have an intrinsic gain of only 20 to 35. Fix: a folded-cascode first stage into a PMOS second-stage driver, which puts the first-stage output near 0.75 V.

**The OTA could not reach 1e9 rad/s with 60 degrees of margin.** With the input pair on col the integrating feedback factor was 0.42, so the loop crossed near the output pole. Fix: 8 pF of ballast on col (feedback factor about 0.15) and a 0.42 pF Miller capacitor. The bandwidth term of the gain error, G/(wu Cint), does not depend on the col capacitance.

**The reset loop had 43 degrees, and 58 degrees after the ballast.** The reset resistor with Cint and the col capacitance puts a lagging pole-zero pair below the crossing. Fix: 60 kOhm moves the pair lower; the reset loop now has 61.7 degrees at tt.

**The cascode gate biases drifted 0.14 V across corners.** They came from NMOS diodes, which follow threshold and temperature rather than the input level. Fix: rppd drops carrying a fixed share of the bias current.

**The Miller zero sat on the wrong side of the crossing.** 2.6 kOhm put it at 1.1e9 rad/s (14 degrees of margin). Fix: a zero resistor that places the zero on the output pole, 11 kOhm with the final Miller capacitor.

**Miller compensation of the chopped OTA gave 26 to 46 degrees.** With a 42 uA second stage the output pole sat near 15 MHz. Fix: the compensation capacitor goes from out to the output-side cascode source, after chopper 2, through 3.6 kOhm; 4.2 kOhm flattened the loop gain near unity at ff_hot (44 degrees).

**The PMOS load cascodes went into triode at ff_hot.** The bias current doubles from tt to ff_hot and raised every resistor drop and out1 with it. Fix: no load cascode, and long loads degenerated by 7 kOhm of rppd instead.

**The DC gain at ff_hot swung from 70.7 to 83.6 dB with a 6 % change of the sink degeneration.** The fold current is a small difference of two large currents, and the diode-side cascode went into triode. Fix: a fold current of 9 uA at tt, set by the sink bias degeneration.

**Mirrors with unequal finger widths doubled the output-stage current.** Fix: the bias diode and all its copies use equal finger widths. Lengthening the output sink at a fixed width ratio later raised the second stage to 85 uA unnoticed; it was put back to 42 uA.

**Bias-chain noise reached the output through the single-ended load mirror.** An AC test with 1 nA injected into both fold nodes gave 13 nV at the input at 10 Hz and 529 nV at 3 MHz: the bias core's noise reached the tail unfiltered while the sinks' copy had its own pole near 1 MHz, so the two stopped cancelling. The broadband term at tt was 0.91 mV. Fix: longer vbn and vcn legs (4 um), a bias core at four times the current and density, 0.5 pF on the cascode gate line and 5 pF from iota to vdd; the broadband term fell to 0.42 mV at tt. Longer cascodes (1.2 um) cut the leak a little but took ff_hot to 32 degrees; more load degeneration slowed the mirror and leaked more; 2 and 3 pF on iota were too weak.

**Chop toggles kick the compensation node.** It sits after chopper 2, where the two fold nodes differ by about 7 mV. col shows a spike of 2 to 5 mV under 1 ns wide and a ring that is within 10 uV after 57 to 71 ns, against a plan of a few ns. Not fixed: the charge it moves is the same at every toggle, so it is an offset that the trim removes, and the ring ends well inside a 100 ns cycle.

**The white-noise target of 4.4 nV per root hertz at 85 C is out of reach for the PMOS pair.** The kit's sg13_lv PMOS model has a thermal-noise factor of 1.85, against 1.0 for NMOS, so a pair at 2 mS gives about 5 nV and the chopped terms measure 5.65 nV at ff_hot. Not fixed: see signoff/pending.

**The function row at ss, 85 C and 1.14 V reads -29.4 % (column bench, extracted core), against 20 %.** The first cut read -31.3 % there, the chopped OTA on the rhigh bias -29.4 % and the same on the rppd bias -29.4 % (sweeps/hot_crossing.log). The model bench's block decks at that crossing (same log) give its terms: Cint at wcs, 2.22 pF, -10.1 %; the CDS divider, 0.781 against the drawn 0.8, -2.4 %; the hold term G/(wu Cint), x = 12.9 % with wu of 1.07e9 rad/s, -11.4 %; the row gate's 236 Ohm in series with the 6.27 kOhm pixel, which lowers the signal current by (R/(R + Rgate))^2, -7.1 %; the chopped integrator, -0.6 %; and the buffer, -0.1 %. They multiply to -28.3 %, and the model reads -29.0 %. The row gate's term was the part that G/(wu Cint), Cint and the CDS parasitics left unexplained. The terms other than the hold term take -19.1 % together, so the OTA's bandwidth alone cannot bring the crossing within 20 %. Not fixed: see signoff/pending.

**The column woke in 3.0 us at tt (wake bench, extracted core), against 2 us and 1.3 us in the first cut.** At code 0 the read overshoots by 200 mV at a 0.8 us wake and is still 10 mV off the settled read at 2 us. The likely cause is the 5 pF bypass from iota to vdd, added against the bias chain's noise: it is discharged in power-down and charged at wake by the bias current, 2 uA at ss_cold, and the bias block's supply current took 1.21 us to settle to 0.1 % at ss_cold with it, against 0.50 us with 1 pF (a bias-only transient). The slow bias also leaves the OTA slow during the reads at a 2 us wake, the likely cause of the function row's -21.3 % at ss_cold. A 1 pF bypass keeps the noise estimate at 0.84 mV at tt (noise bench). The bypass was cut to 1 pF. The wake at tt came to 2.0 us (wake bench, extracted core), the function row at ss_cold to -15.8 % (column bench, extracted core), and the noise estimate rose to 0.84, 0.70 and 1.46 mV at tt, ss_cold and ff_hot (noise bench), a trade of the noise at ff_hot, which misses its row either way, for the wake and the gain. At ss_cold the wake was still 3.0 us: the 2 us read was 3 to 12 mV off the settled one.

**At ss_cold the column still woke in 3.0 us with a settled bias.** A probe of one read at tt on the schematic core showed the bias (iota) up within 0.3 us of release, but the OTA's cascode gate line (vcn) and folding-sink bias (vbn) taking about 0.8 us, because their legs of a few uA charge the 0.5 pF bypass and the long devices' gates. Until then the cascodes cannot pull out1 down, so the driver stays off while the output sink pulls vo to ground; vo drags col 300 mV below vref through the reset resistor, and the loop slews to the other rail before it settles near 1.4 us. Releasing the core's power-down 0.43 us after the rest (a delayed pd through the drivers) changed nothing: the same excursion followed the core's own release, so that change was not kept.

**The OTA's own bias lines took 0.8 us to wake, so the column still woke in over 3 us at ss_cold.** The sink bias (vbn) and the cascode gate line (vcn) were fed by legs of 2.0 and 1.1 uA at tt, which charge the gates of the two 60 um by 4 um sinks (3.3 pF) and the 0.5 pF bypass. The tail follows iota at once, so until vbn is up the pair's current starves the fold, the driver stays off and the output sink pulls vo to ground. Fix: both legs carry four times their current (8.0 and 4.3 uA at tt) at 2 um length, into diodes four times as wide over a quarter of the resistance; vcn and the fold current stay within 4 mV and 0.2 uA of their old levels at every corner (operating point of the OTA on its bias block, schematic). At ss_cold col is within 0.1 mV of its settled level from 1.2 us after release instead of 1.9 us (probe of one read, schematic core), and the wake came to 2.0 us (wake bench, ss_cold, extracted core), where the 1.5 us reads are 0.2, 1.1 and 3.4 mV off at codes -63, 0 and +63. The change costs 18 uW at tt (237.5 against 219.7 uW, power bench) and leaves the power-down current at ff_hot where it was. The noise estimate is 0.81, 0.71 and 1.38 mV (noise bench), the OTA's phase margin 70.4, 64.8 and 78.4 degrees (ota_loop bench) and the drawn core's 70.1, 64.5 and 78.1 degrees (vencol_core, signed off).

Tried on copies of the OTA with the schematic core and not kept: a sink-bias leg of six times the current changed the excursion only a little; half the output sink's bias current, so that vbo rises later, only moved the drag; and a ready signal that parked col at vref until vbn was up left vo 14 mV off at 1.0 us at ss_cold (42 mV without it) for seven more devices and no gain in the wake figure. What remains of the wake at ss_cold is iota's own 0.5 us and the tail rising ahead of vbn, which kicks col 50 mV up through the pair's gate capacitance.

## Drawn core

**TM1.b notches at the capacitor straps.** The cmim cell insets its top plate by 0.305 um at an 18.25 um side, but not at 10 um. Fix: straps start from the cell's own top-plate box.

**Shapes off the 5 nm grid.** Pin positions taken as fractions along a bar fell off the grid. Fix: every coordinate is snapped to it.

**cds was open.** A via stack written from metal 4 down to metal 3 drew no cut. Fix: the via helper sorts the two levels.

**LU.a on the input pair.** One tie left the pair's fingers out of latch-up reach. Fix: a second tie below the gates.

**Cnt.c at a tap strip's end.** The last contact sat outside the active area. Fix: the contact count.

**The diode-connected load's drain was shorted to its source.** The tie used the middle of the drain bus, which lands on a source strip of an 8-finger device. Fix: it uses the first drain strip.

**V2.b at a pin.** A pin 0.1 um from a trunk via of the same net broke the via spacing. Fix: both at the same x.

**The reset loop had 59.3 degrees at ss_cold on the extracted core.** out1's track ran about 30 um beside the vo and reset tracks (6.4 and 4.2 fF). Fix: out1 on a short top track beside the driver gained 0.9 degrees; with the final OTA the extracted core has 64.2 degrees there.

**The signoff run refused the core's LVS.** The schematics still held their ideal wire-load and bottom-plate capacitors, which `signoff extract` had accepted. Fix: the drawn core lost its estimated wire loads, as its extraction now carries them.

**A read of the column on the extracted core took about 115 s.** Magic writes every finger as a device of its own, 311 for the core against 40 in its schematic. Fix: vencol/merge.py merges the fingers of each transistor back into one device of the summed width and junction areas before the benches simulate it (`make extract`), 35 devices; a read at tt took about 70 s with the old DAC and its gain error moved from -9.44 to -9.30 %.

**make extract failed once the configuration named the merged netlist.** With `extracted` set, `signoff extract` checks that file instead of writing Magic's own. Fix: the extract step clears it with `-D merged=`.

## Buffer, hold and row gates

**The buffer latched at vdd.** The feedback went to the wrong input device. Fix: the output drives the mirror-side device of the pair.

**The pixel and blind row gates differed by 32 Ohm at ss_cold.** Their NMOS devices have their sources on opposite sides. Fix: NMOS widened from 20 um to 26 um, now 19 Ohm apart with drops 0.14 mV apart.

**The hold bench started cds at 0.77 V.** `.ic` with `uic` left the coupling capacitor uncharged while vo stepped. Fix: the bench precharges cds through switches that open before the measurement.

## Bias and trim DAC

**The start-up device never turned off, and the bias ran at twice its current.** Its gate's pull-up was stronger than its pull-down. Fix: two long pull-up devices in series and a stronger pull-down.

**The bias woke 0.25 us late.** The start-up gate was clamped low in power-down and charged through the weak pull-up. Fix: precharge it high while down.

**The DAC output started 0.3 us late.** Its gate lines started at the near rail and slewed on the 1 uA reference. Fix: each line is parked at the far rail in power-down and each diode closes through a drain switch.

**The DAC's LSB was 19 nA at tt, 12 nA at ss_cold and 28 nA at ff_hot, and its two signs differed by 12 %.** The references sat at their gate voltage while the units sat near 0.45 V and 0.75 V, and the beta-multiplier current is close to PTAT. Fix: a reference of its own, an NMOS sensor's Vgs over rppd, whose temperature and process moves cancel, into degenerated arrays with replica diodes; the LSB is 15.0 nA at tt, 13.9 at ss_cold and 17.4 at ff_hot, with the signs within 1.2 % (dac bench, schematic).

**At ff_hot the trim search kept a code 32 mV from zero (column bench).** The step from code 0 to code -1 is about 50 mV there against about 20 mV for the other steps, because the sink array leaks about 24 nA at code 0, and the search assumes a straight transfer around the estimate. Fixed with the DAC's own reference: the step from 0 to -1 is 0.86 LSB at ff_hot.

**A trim DAC of 170 transistors made a read take twice as long.** Its 34 kit logic cells decoded static code pins, and every device is evaluated at every time step. Fix: the col and dump switches are gated directly by the code pins with series pass switches, and one inverter makes signb; the DAC has 67 transistors and a read without it is only about half as fast again.

**The DAC's reference latched off at ss_cold.** The start-up kick was stronger than the replica diode. Fix: the sensor's load is a resistor, which has no zero-current state, and the kick was removed. A PMOS copy feeding the sensor had also formed a positive loop that rang for microseconds and amplified mirror noise.

**The two signs were 9 % apart, and single-instance bits were off their weight by up to 2 times.** Wide devices carry up to 22 % less current per um than 0.15 um ones (narrow-width effect). Fix: every bit and replica is ng fingers of one 0.15 um unit.

**At ff_hot code 0 drew 17.5 nA from col.** The disabled sinking array leaked through its col switches. Fix: the idle array is cut off at its source and its source node is held at the far rail, with two off switches in series to col.

**Code -63 settled in 0.58 us.** The idle PMOS units' open drains put their gate capacitance on pg. Fix: the idle array cut off at its source (0.39 us at tt).

**+63 never settled at ff_hot (3.4 us).** The sinking array's floating source let its drains sink, and its off switch leaked 1.5 nA into col. Fix: the xnoff pull-up.

**The full-code noise misses 0.17 nA rms at ff_hot (0.174 nA, dac bench).** The sinking array's degeneration resistor gives 0.089 nA; more drop does not fit ss_cold's headroom. Not fixed: it is a budget line, and the readout-noise rows include it.

## Noise

**The readout noise was 4.9 mV against 1 mV (noise bench, tt, schematic).** Flicker noise of the OTA's NMOS folding sinks gave 3.2 mV, and the DAC's small units gave 3.6 mV at code +63. Fix: the chopped first stage and the DAC on its own reference (below).

The first attempt at the noise row was made on copies of the OTA and the DAC and did not reach 1 mV, so neither copy replaced the circuits:

- OTA: a per-device split of .noise showed the PMOS cascode mirror (65 % of the noise power) and the NMOS folding sinks (28 %) ahead of the input pair. Degenerating the sinks (5 kOhm rppd) and the mirror (18 kOhm, bypassed by 1 pF) brought the OTA's share from 3.24 mV to 1.18 mV at tt, but cut the DC gain at ff_hot to 76.9 dB, below the 80 dB the INL needs. The pair's own flicker and its 9 nV per root hertz of white noise then give 0.95 mV. PMOS flicker here is about 5.4e-9 V2 um2 at 0.1 Hz against 1.8e-9 to 2.6e-9 for NMOS in weak inversion, so an NMOS-input pair would be quieter for the same area.
- DAC: shortening its mirror chain and resizing the units brought its own noise from 1.85 mV to 0.64 mV at code +63, but the bias block's core devices (three 2 um by 2 um devices in deep weak inversion) add about 2.9 mV there, because every mirror copies their noise in proportion to the code. The DAC at +63 reached 2.99 mV against 3.6 mV.
- At ff_hot the bench bolometers are 6.3 kOhm, so G, and with it the OTA's share, is 3.2 times that at tt.

The attempts at the noise row at ff_hot (noise bench, schematic, estimate), where the 6.3 kOhm bolometers make the OTA's share 3.2 times that at tt:

| attempt | design | cds_rms_mv at ff_hot | what limits it |
|---|---|---|---|
| 1 | first cut, unchopped, 10.6 mV; a degenerated copy reached 1.18 mV at tt but 76.9 dB of gain at ff_hot | 10.6 | the OTA's flicker |
| 2 | chopped first stage, degenerated sinks and loads, bias rising with temperature, DAC on its own reference | 1.97 | the post-chopper bias noise through the mirror (1.17 mV), the PMOS pair's white noise (0.96 mV), the broadband term (1.03 mV) |
| 3 | bias chain lengthened, quadrupled and bypassed, lean DAC | 1.24 | the chopped term (chopper 1, the pair, the sinks and chopper 2, mostly the PMOS pair's white noise with the kit's thermal-noise factor of 1.85), 0.97 mV; the loads' flicker after chopper 2, 0.54 mV |

At tt the estimate is 0.64 mV and at ss_cold 0.56 mV (attempt 3). Reaching 1 mV at ff_hot would take about 170 uA a side in the pair, beyond the power row, or an NMOS pair, which the specification excludes.

Two later changes moved the figure without being attempts at it. The bias core went back to rppd, as the specification asks, so the OTA's current at ff_hot fell from 7.21 to 5.32 uA of iota: 1.45 mV at ff_hot (0.82 and 0.69 mV at tt and ss_cold, sweeps/bias_rppd.log, schematic). The bench then moved onto the extracted core and took its broadband term from a simulation of the integrating loop in place of a fixed feedback factor and unity-gain frequency: 1.53 mV at ff_hot, with the chopped term 1.09 mV, the broadband term 0.90 mV (most of it between 10 and 100 MHz, with a closed-loop peak near 60 MHz) and the term after chopper 2 0.49 mV; 0.88 and 0.70 mV at tt and ss_cold.

## Model and logic

**The model bench failed at ss_cold once the bias core was rppd.** model_col's operating point with cds held at 0.45 V no longer converged there, so the bench stopped before the model ran, and no CI run between the two changes had read that corner. Fix: model_col takes the buffer's transfer and the leakage from one DC sweep of cds and the divider from one operating point at vclamp; at tt k moved from 0.7786 to 0.77863 and model.agree_mv from 0.318 to 0.321 mV, and the bench reads 0.32, 0.52 and 0.61 mV at tt, ss_cold and ff_hot.

**The model's chopped integrator took a toggle charge that was half numerical error.** benches/model_chop.sp ran at reltol 1e-4, where the charge a toggle moves read 0.75 mV at out at tt against 1.12 mV at 1e-5 and 1.14 mV at 5e-6. Fix: the block decks' transients run at 1e-5 and the model bench's ramp at 2.5e-5; halving each moves the model's reads by 0.03 mV at most and model.agree_mv by 0.020 mV (sweeps/model_tolerance.log).

**Every parameter of the model landed in its temperature.** The parameter file was read with a `case` on a string, which Icarus 13 evaluates with "%cmp/u operand width mismatch", so every name matched the first branch. Fix: an if/else chain of string comparisons; an unknown or garbled parameter stops the run.

**The model read 0.6 to 0.7 % more gain than the transistors, and agreed only within 2.13 mV at ff_hot (model bench).** Its integrator took Cint and the hold term from a 100 kHz transfer in one chop state, which does not see the charge lost at each of the 20 chop toggles. Fix: a short chopped transient at +/-75 nA (benches/model_chop.sp) gives the chopped gain over the still one (-0.35 to -0.46 %) and the charge a toggle moves; agreement came to 0.49, 0.44 and 0.82 mV at tt, ss_cold and ff_hot.

**The model's switch deck found no operating point at ss_cold.** Its tolerances were tighter than the other block decks'. Fix: the same op and ac tolerances as model_col; the reset resistance at tt did not move.

## Benches

**ota_loop's settling transient rang instead of settling.** The loop bench holds each copy's DC level through a large inductor, and a transient from power-down with that inductor swung vo by +/-0.28 V at about 110 kHz after 40 us, since it rings against Cint with almost no damping. Fix: for the transient alone each hold inductor is 10 mH with 30 kOhm across it, which leaves the DC solution as it is; the operating point seeded from that transient converges at every corner and lies within 2.2e-5 mV of it.

**A noise run at reltol 1e-5 read 988 mV at ss_cold.** Its operating point was reached only by ngspice's transient fallback, and .noise linearised that state. Fix: the bench runs at 1e-4, where every corner converges directly and halving the tolerance changes no printed figure, and a run whose operating point came from the fallback now fails.

**A read that stopped with "Timestep too small" was not run again.** The retry looked for the message in lower case. Fix: the log is lowered before the match, and a corner that stalls at a step starts its later reads below it; a read fails with its reason once every step has stalled.

**The power bench stopped at power-down release at ff_hot.** A 10 ns step stalls there as the column wakes. Fix: the deck runs at a 4 ns step with the reads' xtrtol.

**The substrate bench refused a sound pair of reads at ff_hot.** A check that every read of the bench lies within full scale, added so that two clipped reads could not make a tiny common change and a false rejection, also caught the pixel-alone read, which at 85 C reads 0.153 V (0.2 % of 47.6 uA through 1.5 mV per nA, on an 11.7 mV trimmed zero). Fix: only the base and common reads, whose difference is the common change, must lie within full scale; a clipped pixel-alone read would only lower the rejection.

**The wake plot drew the walk's reads as part of the sweep.** It grouped reads by code alone, so the placement reads at other pixel steps joined the curve. Fix: the sweep is the reads with the settled read's pixel step, as the wake figure takes them.
