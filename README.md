# vencol

vencol is one column of an uncooled long-wave infrared microbolometer readout, delivered as hard IP on IHP SG13G2 with sg13_lv devices at 1.2 V. It reads 20 kOhm vanadium-oxide bolometers with a TCR of -0.02 per K by bolometer-current direct injection: the selected pixel bolometer and the column's blind bolometer are biased symmetrically at +0.3 V and -0.3 V about a 0.45 V virtual ground, so only their difference current reaches the integrator and a drift of the substrate temperature cancels. A capacitive transimpedance amplifier (CTIA) integrates that current on 2 pF for 4 us, a 7-bit trim DAC cancels the column offset at the virtual ground, a clamp-type correlated double sampler (CDS) takes the integrated step, and a unity-gain buffer drives 5 pF. A SystemVerilog sequencer runs the read and powers the column down between reads.

```
 vd 0.75 V --[R pixel]--row gate--+                 +--[60 kOhm]--[reset TG]--+
                                   |                 +-------[Cint 2 pF]--------+
 vb 0.15 V --[R blind]--blind gate-+-- col ---------+-(-)                      |
                                   |  8 pF ballast   |    OTA >-----------------+-- vo --||-- cds --+--[buffer]-- out
                        trim DAC --+       vref ----(+)   (2 pF column load)       Cc 1 pF  |  |  |            5 pF
                        code[6:0]                                                  [clamp] [Ch] [bleed]
                                                                                    vclamp
 bias (beta multiplier, rppd, start-up, pd) feeds the OTA, the DAC and the buffer
 sequencer (clk, rst_n, read, tint[6:0], twake[7:0]) drives pd, rst, clamp, sel and chop through kit-cell drivers, and flags valid
```

The CDS output is out - vclamp = k Q / Cint with k = Cc / (Cc + Ch + Cp), about 1.5 mV per nA of difference current at Tint = 4 us. A warmer pixel reads positive. Full scale is +/-0.15 V.

## Results

The integrator core (the OTA with its choppers, Cint, the reset switch and resistor, the ballast, Cc and the clamp switch) is drawn, and every column bench, the noise bench, ota_loop and core_loop simulate its extraction; the other blocks are schematics with estimated wire loads. The corners are tt (1.20 V, 27 C), ss_cold (1.14 V, -20 C, passives wcs) and ff_hot (1.26 V, 85 C, passives bcs). The bench bolometers follow substrate temperature from 20 kOhm at 27 C, so they are 51 kOhm at -20 C and 6.3 kOhm at 85 C. `signoff run signoff/vencol.toml` writes the whole table to build/signoff/vencol/spec/table.md.

| row | bench and figure | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| function | column.gain_error_pct | +/-10 % at tt, +/-20 % | -9.36 | -15.4 | -7.59 | met |
| linearity | ramp.inl_pct, % of 0.15 V | 0.5 at tt, 1.0 | 0.0203 | 0.0167 | 0.0282 | met |
| substrate rejection | substrate.rejection_db | 40 or more | 59.7 | 67.1 | 75.3 | met |
| offset after trim, 30 samples | trim.offset_mv | +/-30 at tt | -9.79 to +12.1 | | | met |
| input offset before trim, 30 samples | trim.vos_input_mv, mean -/+ 3 sigma | reported at tt | -0.224 to +0.106 | | | reported |
| readout noise, estimate, codes 0 and 8 | noise.cds_rms_mv | 1 or less | 0.879 | 0.701 | 1.53 | open at ff_hot |
| readout noise, estimate, codes 0, 8 and +/-63 | noise.cds_rms_full_mv | 1 or less (own row) | 0.879 | 0.701 | 1.53 | open at ff_hot |
| wake-up | wake.settle_us | 2 or less (1, stretch) | 1.2 | 1.5 | 1.2 | met; stretch missed |
| active power | power.active_uw | 250 or less at tt | 238 | | | met |
| power-down current | power.pd_ua | 1 or less at ff_hot, stretch | | | 1.18 | stretch, missed |
| OTA phase margin | ota_loop.pm_deg | 60 or more | 70.4 | 67.8 | 75.8 | met |
| OTA loop operating point (own row) | ota_loop.op_error_mv against a settled transient | 2 or less | 1.2e-5 | 1.3e-5 | 2.2e-5 | met |
| buffer phase margin | buffer_loop.pm_deg, the buffer cell itself | 60 or more | 70.1 | 74.5 | 65.4 | met |
| bias start-up | bias_start.start_ratio | 0.99 or more | 1.00 | 1.00 | 1.00 | met |
| model agreement | model.agree_mv | 2 or less | 0.32 | 0.52 | 0.61 | met |
| sequencer bench and reset test | seq_bench.failures, seq_bench.unknown_outputs, seq_bench.unknown_states (own row) | 0 | 0, 0, 0 | | | met |
| sequencer flow | seq_flow.route_violations, setup_slack_ns, hold_slack_ns | 0, 0 or more, 0 or more | 0, 76.9, 0.165 | | | met |
| trim DAC LSB (own rows) | dac.lsb_na | 15 +/-10 % at tt, +/-25 % | 15.0 | 13.9 | 17.4 | met |
| trim DAC sign match (own row) | dac.sign_match_pct | +/-2 % | 0.09 | 0.65 | -1.16 | met |
| trim DAC first steps (own rows) | dac.step_p1_lsb, dac.step_m1_lsb | 2 or less | 1.00, 0.85 | 1.01, 0.84 | 1.00, 0.86 | met |
| drawn core phase margin | core_loop.pm_deg (signoff/vencol_core.toml), on the bias block's current | 60 or more | 70.4 | 67.8 | 75.8 | met, with DRC and LVS clean |

Every figure comes from one run of `.ci/run` on a clean clone of commit c290f82, with a copy of shared/ beside it and HOME set to a folder of its own, which ran `signoff run` on both configurations: SIGNOFF OPEN for vencol, whose only failing rows are the two noise rows listed in signoff/pending, and SIGNOFF PASS for vencol_core. Every planted fault was caught (the DAC sign gate, the late valid, the phase register left out of the reset, the hold capacitor at four times its area, and the chopper switch on the wrong gate line in the layout), and the 230 pytest cases passed. The column benches, the model bench's transistor reads, the noise bench, ota_loop and core_loop are on the extracted core; the dac, buffer and bias rows are on their schematics. The trim figures are from the trim bench at tt over 30 mismatch samples, and every other figure is one run without mismatch. The ramp and substrate benches read at reltol 5e-5, the model bench's ramp at 2.5e-5 and every other read at 1e-4. The bias core is rppd: what that change alone did at the three corners is in sweeps/bias_rppd.log (noise 0.82 / 0.69 / 1.45 mV on the earlier noise bench, function -9.36 / -15.4 / -7.59 %, wake 1.2 / 1.5 / 1.2 us, power 237.8 uW at tt, against 0.81 / 0.71 / 1.38 mV, -9.36 / -15.8 / -6.52 %, 1.2 / 2.0 / 1.0 us and 237 uW on the rhigh core).

Commit 28c7136, whose code differs from c290f82 only in one refactor of the model bench's setup, was run the same way afterwards (HOME a fresh empty folder): exit 0 in 26.9 minutes on 8 cores and 183 core-minutes, with the same verdicts, faults and figures. The last run, of commit f4782f0, whose changes after 28c7136 are to documents alone, was made the same way with CI=true under /usr/bin/time -v: exit 0 in 12.7 minutes (12:44.7) on 8 cores and 86.1 core-minutes (5093.8 s user, 74.7 s system), with the same verdicts, every figure of its spec table (values.csv) equal to an earlier clean-clone run of the same commit, and the function, INL, substrate, trimmed-offset and noise figures as the datasheet gives them (the other rows were not compared one by one). The halving of the core-minutes with unchanged benches is the machine's speed. The run of c290f82 itself took 27.7 minutes and 187 core-minutes. The run of commit 586f9cd before it, whose benches differ only in the substrate bench's check of clipped reads, took 31.1 minutes and 214 core-minutes and failed on that check at ff_hot (doc/failures.md). No run of this design was made on 2 cores alone. The 262 column reads take most of the time, 25 to 45 core-seconds each, and the same read's CPU time has moved by up to half with the machine's load in earlier runs.

Rows marked open stand in signoff/pending with their reason, as does the function row at ss, 85 C and 1.14 V (-29.4 %, sweeps/hot_crossing.log). The records kept out of CI are listed under Running it; sweeps/crossings.md and sweeps/records.log were last run on the rhigh bias core, so those two records stand for an earlier design.

doc/datasheet.md gives the operating conditions, the main curves and what changed from the published 5 V-class design.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V |
| col | analog | column line, the virtual ground; the array's row gates connect here |
| blind | analog | far end of the blind bolometer |
| vref | analog in | 0.45 V virtual-ground reference |
| vclamp | analog in | 0.33 V clamp level |
| out | analog out | buffered CDS output |
| code6..code0 | digital in | trim code, sign-magnitude; code6 = 1 draws current out of col |
| pd_in, rst_in, clamp_in, sel_in, chop_in | digital in | sequencer outputs |
| sel, selb | digital out | row gate drive for the selected pixel |

The sequencer (rtl/vencol_seq.sv) has the ports clk, rst_n, read, tint[6:0] and twake[7:0] in, and pd, rst, clamp, sel, chop, valid and busy out. A read takes twake + tint + 17 cycles of the 10 MHz clock.

| phase | cycles | pd | rst | clamp | sel | chop | valid |
|---|---|---|---|---|---|---|---|
| sleep | until read | 1 | 1 | 0 | 0 | 0 | 0 |
| wake | twake (at least 5) | 0 | 1 | 1 | 1 in the last 5 | 0 | 0 |
| integrate | tint | 0 | 0 | 1 | 1 | 0 1 1 0 in each group of four | 0 |
| hold | 1 | 0 | 0 (1 when tint is 0) | 0 | 1 | 0 | 0 |
| transfer | 10 | 0 | 1 | 0 | 1 | 0 | 0 |
| valid | 5 | 0 | 1 | 0 | 1 | 0 | 1 |
| end | 1 | 0 | 1 | 0 | 1 | 0 | 0 |

chop selects the OTA's chopper state (0 is A, 1 is B). Its groups of four are counted back from the last integrate cycle, so every tint ends on a whole A cycle and the two levels that the CDS compares are taken in state A. A tint that is a multiple of four spends equal time in A and B; any other leaves one or two unpaired cycles (tint 41 one more A, tint 43 one more B), whose offset the trim code found at that tint removes. Over four mismatch samples at tt the code found at tint 41 and 43 was the one found at tint 40 (sweeps/odd_tint.log).

## Running it

The project needs `signoff`, the machine's sign-off tool (`signoff help`), together with ngspice, Icarus Verilog, KLayout with the kit's PCells, Python 3 with NumPy and pytest, and the IHP SG13G2 kit under PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off.

On a fresh machine, this reads three pixels (zero, +delta and -delta) with the whole column and its sequencer at typical, after a trim search, and prints each read in millivolts as it finishes, then signoff's verdict on the column bench:

    make read

This builds everything (the sequencer, the core's layout and its extraction), runs the measurement tests and signs off every configuration in signoff/ at every corner; `.ci/run` calls it:

    make check

While you work, `make sim BENCH=ramp CORNER=ss_cold` runs one bench at one corner, `make layout` draws the core into build/gds/core.gds, `make extract` extracts it, and `make plots` redraws the datasheet's curves from the last run (it needs matplotlib, which CI does not install). Longer runs are kept out of CI and their results are committed:

| target | what it runs | record |
|---|---|---|
| `make crossings` | each block's shortest bench at the crossings of the ranges | sweeps/crossings.md |
| `make blocks` | the block benches that no CI row holds (OTA gain, bandwidth and systematic offset, buffer range, hold droop, row gate) at the three corners | sweeps/blocks.md |
| `make hot-crossing` | the column bench and the model bench's block decks at ss, wcs, 1.14 V and 85 C | sweeps/hot_crossing.log |
| `make trim-range` | trim searches at spreads just inside and just outside the stated trim range at -20, 27 and 85 C, both signs | sweeps/trim_range.log |
| `make odd-tint` | zero reads at tint 41 and 43 over four mismatch samples, with the code of tint 40 and their own, and the kept code read again | sweeps/odd_tint.log |
| `make records` | the column at tint 40, 42 and 43, the ramp and substrate benches at half their tolerance, the trim search from zero reads clipped at either end | sweeps/records.log |
| `make model-records` | the model over a 32-row frame at 50 Hz and over the whole range | sweeps/model_frame.log |
| `make model-tolerance` | the model bench with each block deck and the transistor ramp at half tolerance, at tt | sweeps/model_tolerance.log |
| `sweeps/bias_rppd.sh` | the noise, power, column and wake benches at each corner, run when the bias core moved to rppd | sweeps/bias_rppd.log |

## How the benches read the column

Every read is its own ngspice transient from sleep, driven by vencol/bench.py, because the pixel starts each read at substrate temperature and Icarus under d_cosim runs once a process. All reads of a bench share the header that signoff writes, with its seed, so a trim search and the reads after it keep one mismatch sample. Each read runs in its own folder on one thread. signoff already runs one bench a core, so a bench takes its reads one at a time; `VENCOL_READ_WORKERS=4` lets reads that do not depend on each other run side by side while you work on one bench. The 10 MHz clock is a digital source that reaches only the sequencer; every other control input has 1 ns edges, and the sequencer's outputs reach the switches through kit cells. The drawn core enters every bench as its extraction, with each transistor's fingers merged back into one device (vencol/merge.py), which cuts the core from 315 devices to 35.

Each bench that reads the column first finds its own trim code. From the read at code 0, a second code is placed by the nominal step of 24 mV a code, at least one code away, and the slope between the two gives the code that is read last and kept: three reads, or two when the slope lands on a code already read. A read outside +/-0.15 V may be clipped, and clipped reads at two codes need not follow the code's order, so a clipped read only tells on which side zero lies and takes no part in the slope or the order check. While the reads stay clipped the step toward zero doubles (16, 32 and 63 codes), a bracket of clipped reads is halved, and a column whose full code still reads clipped, or whose slope puts zero more than half a code past full code, fails with the DAC's range named.

| bench | what it runs | reads a corner | figure |
|---|---|---|---|
| column | trim, then a zero, a +delta and a -delta row (about +/-0.1 V) | 5 to 6 | column.gain_error_pct against Tint Cc / ((Cc + Ch) Cint) |
| ramp | trim, then 15 rows in steps of 21.5 mV of the ideal transfer, to +/-0.15 V | 17 to 18 | ramp.inl_pct over the reads within full scale (at least 15) |
| substrate | trim, then a base read, both bolometers +0.2 %, the pixel alone +0.2 % | 5 to 6 | substrate.rejection_db |
| trim | the trim search at zero signal, 30 mismatch samples at tt | 2 to 3 a sample | trim.offset_mv, trim.vos_input_mv |
| wake | at codes -63, 0 and +63, reads at a 30-cycle wake that walk the pixel onto +50 mV, then a settled read (100 cycles) and wakes of 5, 8, 10, 12, 15 and 20 cycles | 27 to 32 | wake.settle_us |
| power | one read, then sleep | 1 | power.active_uw, power.pd_ua |
| noise | .noise of the extracted core's OTA at three output levels in each chop state, split before and after chopper 2 by the extracted devices' nets, of the integrating loop at vo, of the DAC at codes 0, 8, +63 and -63, of the buffer; folded by the read, with the chop sign for the chopped terms | | noise.cds_rms_mv and noise.cds_rms_full_mv, estimates |
| dac | DC currents at codes 0, +/-1 and +/-63 after a wake, and its noise at full code | | dac.lsb_na, dac.sign_match_pct, dac.step_p1_lsb, dac.step_m1_lsb |
| ota_loop | the core's loop gain integrating and in reset, in both chop states, its choppers driven through the column's drivers, from an operating point seeded by a settled transient of the same circuit and checked against it | | ota_loop.pm_deg at the upper crossing, ota_loop.op_error_mv |
| buffer_loop | the buffer cell itself at unity gain into 5 pF at inputs of 0.18, 0.33 and 0.48 V, its loop gain taken from the closed-loop response H as H / (1 - H) | | buffer_loop.pm_deg, the smallest |
| bias_start | pd release and supply ramps of 1 us and 1 ms | | bias_start.start_ratio |
| core_loop | the drawn core alone, the same four loops on the bias block's current (signoff/vencol_core.toml) | | core_loop.pm_deg |
| model | block decks for the model's parameters, then trim and nine ramp reads on the transistors and the same reads on the model (model/vencol_column.sv in Icarus) | 11 to 12 | model.agree_mv |
| seq_bench | the sequencer's self-checking bench around the model, and its reset test with every input unknown, which checks the outputs and the state registers, in Icarus | | seq_bench.failures, seq_bench.unknown_outputs, seq_bench.unknown_states |
| seq_flow | the sequencer through the kit's stock OpenROAD flow (flow/seq_flow.sh), timed at the cells' slow and fast corners with a 5 % derate | | seq_flow.route_violations, seq_flow.setup_slack_ns, seq_flow.hold_slack_ns |

A bench reads the column one read at a time, except the wake and model benches, which run three reads side by side (one folder and one thread each), because signoff starts them in the lock's row order, after the 30 trim samples.

ngspice has no periodic noise analysis and its devices are silent in transient, so the readout noise is an estimate folded from .noise spectra, and says so. The folding integrates each density against the read's window: uniform over the integration for the terms after chopper 2, and signed cycle by cycle by the chop pattern for the terms before it, so an offset or a flicker density ahead of chopper 2 folds to nearly nothing at an even tint. Chopper 1 also moves the pair's gate capacitance between col and vref at every toggle; its kT/C charge is a term of its own. The broadband term is the noise at vo of the integrating loop on the extracted core, with the column's loads but without the bolometers' conductance, whose integration the fold already holds, weighted by what the CDS's two samples 1.1 to 1.5 us apart pass, 4 sin^2(pi f dt).

## Documents

- doc/design_review.rst: the cases that the plan was reviewed against, with their fixes and the benches that show them.
- doc/failures.md: each design failure met, with its cause and fix.
- doc/datasheet.md: the user's guide, with the results by corner, the trim range, the main curves (transfer and INL, noise by term and code, wake, the OTA's loop gain), the layout and what changed from the published design.
