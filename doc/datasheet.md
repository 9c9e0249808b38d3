# vencol datasheet

vencol is one readout column for a 32-row array of 20 kOhm vanadium-oxide microbolometers, delivered as hard IP on IHP SG13G2 with sg13_lv devices at 1.2 V. The selected pixel and the column's blind bolometer are biased at +0.3 V and -0.3 V about a 0.45 V virtual ground, so only their difference current is integrated, and a common change of both bolometers, such as a drift of the substrate temperature, cancels. A CTIA integrates the difference on 2 pF for 4 us, a 7-bit trim DAC cancels the column offset, a clamp-type CDS takes the integrated step, and a unity-gain buffer drives 5 pF. The first stage of the CTIA's amplifier is chopped at 2.5 MHz, so its offset and flicker noise, which the bolometers' conductance multiplies at the output, move out of the read's band. A SystemVerilog sequencer runs each read and powers the column down between reads.

The integrator core (the OTA with its choppers, Cint, the reset switch and its resistor, the ballast, Cc and the clamp switch) is drawn. The other blocks are schematics with estimated wire loads. Every figure here names its bench and corner, and whether the core was its extraction or its schematic. The corners are tt (1.20 V, 27 C), ss_cold (1.14 V, -20 C, passives wcs) and ff_hot (1.26 V, 85 C, passives bcs). The bench bolometers follow the substrate temperature from 20 kOhm at 27 C (51 kOhm at -20 C, 6.3 kOhm at 85 C).

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.14 to 1.26 V |
| temperature | -20 to 85 C |
| bolometer bias | vd = 0.75 V, vb = 0.15 V, vref = 0.45 V, each from a source of 50 Ohm or less |
| clamp level | vclamp = 0.33 V |
| clock | 10 MHz |
| integration | tint = 40 cycles (4 us) |
| full scale | out - vclamp = +/-0.15 V |
| load | 2 pF on vo (column load), 5 pF on out |

You supply vd, vb, vref and vclamp from your own references. The bench drives each through 50 Ohm, and the trim code pins at the supply's level through 1.5 kOhm, the output resistance of a kit buf_1. Every figure below was taken that way. Hold the code steady through a read, because its pins gate the DAC's switches at col directly.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V |
| col | analog | column line, the virtual ground, where the array's row gates connect |
| blind | analog | far end of the blind bolometer |
| vref | analog in | 0.45 V virtual-ground reference |
| vclamp | analog in | 0.33 V clamp level |
| out | analog out | buffered CDS output |
| code6..code0 | digital in | trim code, sign-magnitude (code6 = 1 draws current out of col) |
| pd_in, rst_in, clamp_in, sel_in, chop_in | digital in | sequencer outputs |
| sel, selb | digital out | row gate drive for the selected pixel |

## Read sequence

The sequencer (rtl/vencol_seq.sv) takes clk, rst_n, read, tint[6:0] and twake[7:0], and drives pd, rst, clamp, sel, chop, valid and busy. A high level of read at a clock edge starts one read, and a read takes twake + tint + 17 cycles of the 10 MHz clock. You sample out while valid is high.

| phase | cycles | pd | rst | clamp | sel | chop | valid |
|---|---|---|---|---|---|---|---|
| sleep | until read | 1 | 1 | 0 | 0 | 0 | 0 |
| wake | twake (at least 5) | 0 | 1 | 1 | 1 in the last 5 | 0 | 0 |
| integrate | tint | 0 | 0 | 1 | 1 | 0 1 1 0 in each group of four | 0 |
| hold | 1 | 0 | 0 (1 when tint is 0) | 0 | 1 | 0 | 0 |
| transfer | 10 | 0 | 1 | 0 | 1 | 0 | 0 |
| valid | 5 | 0 | 1 | 0 | 1 | 0 | 1 |
| end | 1 | 0 | 1 | 0 | 1 | 0 | 0 |

chop selects the OTA's chopper state (0 is A, 1 is B). Its groups of four are counted back from the last integrate cycle, so every tint ends on a whole A cycle and both levels that the CDS compares are taken in state A. A tint that is a multiple of four spends equal time in both states. Any other tint leaves one or two unpaired cycles (tint 41 one more A, tint 42 one of each, tint 43 one more B), and at an odd tint the unpaired cycle integrates the amplifier's offset for 100 ns. Over four mismatch samples at tt (`make odd-tint`, sweeps/odd_tint.log, extracted core), this moved the zero read from its level at tint 40 by -3.3 to +1.5 mV at tint 41 and by -0.7 to +3.3 mV at tint 43, and the two tints moved in opposite directions in each sample. That is less than half a code, so a search at tint 41 or 43 kept the code found at tint 40 in every sample, and every zero read at those tints lay between -7.3 and +2.4 mV. Without mismatch the move is 0.17 mV at tint 43 (sweeps/records.log).

## Results

Every figure below comes from one whole run of `.ci/run` on a clean clone of commit c290f82 (`signoff run` on signoff/vencol.toml and signoff/vencol_core.toml), the run that the README's table gives; runs of commits 28c7136 and f4782f0 afterwards gave the same verdicts. Its trim rows are from 30 mismatch samples at tt, and every other figure is one run without mismatch.

On the extracted core (every column bench, the model bench's transistor reads, the noise bench, ota_loop and core_loop), with the other blocks as schematics:

| row | bench and figure | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| function | column.gain_error_pct | +/-10 % at tt, +/-20 % | -9.36 | -15.4 | -7.59 | met |
| linearity | ramp.inl_pct, % of 0.15 V | 0.5 at tt, 1.0 | 0.0203 | 0.0167 | 0.0282 | met |
| substrate rejection | substrate.rejection_db | 40 or more | 59.7 | 67.1 | 75.3 | met |
| offset after trim, 30 samples | trim.offset_mv | +/-30 at tt | -9.79 to +12.1 | | | met |
| input offset before trim, 30 samples | trim.vos_input_mv, mean -/+ 3 sigma | reported at tt | -0.224 to +0.106 | | | reported |
| readout noise, estimate, codes 0 and 8 | noise.cds_rms_mv | 1 or less | 0.879 | 0.701 | 1.53 | open at ff_hot |
| readout noise, estimate, codes 0, 8 and +/-63 | noise.cds_rms_full_mv | 1 or less (own row) | 0.879 | 0.701 | 1.53 | open at ff_hot |
| wake-up | wake.settle_us | 2 or less (1, stretch) | 1.2 | 1.5 | 1.2 | met |
| active power | power.active_uw | 250 or less at tt | 238 | | | met |
| power-down current | power.pd_ua | 1 or less at ff_hot, stretch | | | 1.18 | stretch, missed |
| OTA phase margin | ota_loop.pm_deg | 60 or more | 70.4 | 67.8 | 75.8 | met |
| model agreement | model.agree_mv | 2 or less | 0.32 | 0.52 | 0.61 | met |
| drawn core phase margin | core_loop.pm_deg (signoff/vencol_core.toml) | 60 or more | 70.4 | 67.8 | 75.8 | met, with DRC and LVS clean |

On schematics (the dac, buffer and bias benches take their own blocks), and for the logic:

| row | bench and figure | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| buffer phase margin | buffer_loop.pm_deg, the buffer cell at 0.18, 0.33 and 0.48 V | 60 or more | 70.1 | 74.5 | 65.4 | met |
| bias start-up | bias_start.start_ratio | 0.99 or more | 1.00 | 1.00 | 1.00 | met |
| trim DAC LSB (own rows) | dac.lsb_na | 15 +/-10 % at tt, +/-25 % | 15.0 | 13.9 | 17.4 | met |
| trim DAC sign match (own row) | dac.sign_match_pct | +/-2 % | 0.09 | 0.65 | -1.16 | met |
| trim DAC first steps (own rows) | dac.step_p1_lsb, dac.step_m1_lsb | 2 or less | 1.00, 0.85 | 1.01, 0.84 | 1.00, 0.86 | met |
| sequencer bench and reset test (model, Icarus) | seq_bench.failures, seq_bench.unknown_outputs, seq_bench.unknown_states | 0 | 0, 0, 0 | | | met |
| sequencer flow (slow and fast cell corners, 5 % derate) | seq_flow.route_violations, setup_slack_ns, hold_slack_ns | 0, 0 or more, 0 or more | 0, 76.9 ns, 0.165 ns | | | met |

The readout noise at ff_hot is open, and stands in signoff/pending with its analysis: the chopped term (chopper 1, the pair, the sinks and chopper 2, mostly the PMOS pair's white noise) gives 1.09 mV there through the 6.3 kOhm bolometers, and the broadband term 0.90 mV. At slow transistors, wcs passives, 1.14 V and 85 C, a crossing of the ranges, the function row reads -29.4 % (sweeps/hot_crossing.log), also open.

## Transfer

The CDS output is out - vclamp = k Q / Cint, where Q is the charge of the difference current over the integration and k = Cc / (Cc + Ch + Cp). From the drawn values (Cc = 1 pF, Ch = 0.25 pF, Cint = 2 pF) the ideal transfer is 1.6 mV per nA at 4 us, so a warmer pixel reads positive and full scale is +/-100 nA. The measured transfer is lower, mainly because the bolometers' conductance G loads the virtual ground. The integrator loses G / (wu Cint) of its gain, where wu is the OTA's unity-gain frequency, and the CDS node's parasitic capacitance Cp costs a few per cent more.

![CDS transfer and its deviation from a straight line at three corners (ramp bench, extracted core)](ramp.png)

The residue stays within 0.05 mV at every corner.

## Trim

Each column cancels its own offset with the 7-bit trim DAC at the virtual ground, 15 nA a code (about 22 mV at the output), up to +/-63 codes. A higher code moves the read up. You find the code with reads at zero signal. The read is linear only within +/-0.15 V, and a read beyond that may be clipped, so it tells you only on which side of zero the code lies. Search as follows:

1. Read code 0.
2. While every read is clipped, step toward zero to codes 16, 32 and then 63 (negative codes for a positive read). Once clipped reads lie on both sides of zero, read the code halfway between the nearest clipped code on each side, and repeat.
3. From the first read inside +/-0.15 V, read the code that the nominal 24 mV a code (1.6 mV per nA times 15 nA) puts at zero, at least one code away.
4. Read and keep the code that the slope between those two reads puts at zero.

If full code still reads clipped, or the slope puts zero more than half a code past full code, the offset lies beyond the DAC's range. The code kept leaves at most half a code plus the DAC's step error.

Three reads are enough only when the code-0 read lies within +/-0.15 V, which at 27 C means a pixel within +/-0.67 % of its blind. With a clipped code-0 read, steps 1, 3 and 4 alone fail and keep code 0, because a second code a nominal step away reads the same clipped level and gives no slope. With the blind 5.95 % above the pixel at 27 C, for example, codes 0 and +16 both read -308 mV, and the whole search kept code +59 at -0.1 mV after 5 reads (`make trim-range`, tt, extracted core). The trimmed searches of that record, each with a clipped code-0 read, took 5 to 7 reads.

Because the first stage is chopped, the amplifier's own offset no longer reaches the zero-code read. What the trim bench reports as input offset before trim is what remains: the two row gates' difference, the DAC at code 0, the clamp's charge, the charge that the chopper moves at each toggle and, at an odd tint, the unpaired chop cycle. A code found at one even tint holds at another. At an odd tint the unpaired cycle adds G Vos 100 ns / Cint at vo, a few mV at 27 C (see the chop paragraph above), and 3.2 times more at 85 C, so find the code at the tint you read at.

### Trim range

The trim must cancel the current of a pixel that differs from its blind bolometer. That spread is given in per cent of one bolometer's current, 0.3 V / R(T) with R(T) = 20 kOhm exp(-0.02 (T - 27 C)), so 5.86 uA at -20 C, 15.0 uA at 27 C and 47.85 uA at 85 C. The DAC spans 63 LSB each way (13.9, 15.0 and 17.4 nA at ss_cold, tt and ff_hot, dac bench), and the column's own offset before trim takes part of it first. With that offset at the worse end of the input offset before trim (0.224 mV at col, mean -/+ 3 sigma over the 30 trim samples at tt, taken as the same voltage at every temperature), a pixel must match its blind within +/-14.8 % at -20 C, +/-6.1 % at 27 C and +/-2.15 % at 85 C. This is the range that the search above reaches, and over most of it the code-0 read is clipped. `make plots` computes these figures from a whole run with `trim_spread_pct` in vencol/plots.py.

`make trim-range` shows the range with trim searches on the transistor column (extracted core, no mismatch) and writes sweeps/trim_range.log. At each temperature it searches at 0.97 of the range above, and at 1.05 of the whole 63 LSB, because a column without mismatch has no offset before trim to take off. Each spread is searched with the blind above and below the pixel. The table below is taken from that record (`python3 -m vencol.post trim-range sweeps/trim_range.log` prints it). A trimmed search gives the code it kept and what that code reads. A refused search stopped with the DAC's range named, and gives what full code still reads.

| temperature | corner | spread (%) | blind above the pixel | blind below the pixel |
|---|---|---|---|---|
| -20 C | ss_cold | 14.37 | code +59, -2.2 mV | code -61, -7.5 mV |
| -20 C | ss_cold | 15.74 | refused, code +63 reads -34 mV | refused, code -63 reads +56 mV |
| 27 C | tt | 5.95 | code +59, -0.1 mV | code -59, -3.3 mV |
| 27 C | tt | 6.62 | refused, code +63 reads -57 mV | refused, code -63 reads +40 mV |
| 85 C | ff_hot | 2.06 | code +55, -12.8 mV | code -55, -1.6 mV |
| 85 C | ff_hot | 2.41 | refused, code +63 reads -48 mV | code -63, -0.1 mV |

Every search inside the range trimmed to within half a code, and every search past 63 LSB was refused but one. At 85 C with the blind below the pixel, code -63 still reads within 0.2 mV of zero at 2.41 %, so on that side the DAC reaches further than the range states. At every temperature the stated range lies between the spreads that trimmed and those that were refused, so the record bears it out: +/-14.8 % at -20 C, +/-6.1 % at 27 C and +/-2.15 % at 85 C. The searches were placed from the range of an earlier run (2.12 % at 85 C), and 2.06 % and 2.41 % still bracket 2.15 %.

The hot end sets the limit. The bolometer current rises 3.2 times from 27 C to 85 C while the LSB rises by 16 %. Without trim, full scale alone holds a pixel within +/-0.67 % of its blind at 27 C. The current of a given mismatch follows the bolometer current, so find the code again whenever the substrate temperature has moved.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so every noise figure is an estimate folded from .noise spectra by the read's weighting. The terms before chopper 2 are folded with the chop sign, so their offset and flicker fold to nearly nothing at an even tint. The bolometers' own noise is excluded.

| term | what it is |
|---|---|
| OTA chopped | the OTA's devices up to chopper 2 (both choppers, the input pair, its sinks and their degeneration), folded with the chop sign |
| OTA unchopped | the OTA's devices after chopper 2 (cascodes, load mirror, second stage) |
| chopper gates | the kT/C charge that chopper 1 moves between col and vref with the pair's gate capacitance |
| broadband | the noise at vo of the integrating loop (the extracted core with the column's loads, the bolometers' conductance left to the terms above), weighted by the CDS's two samples 1.1 to 1.5 us apart |
| kT/C | reset of Cint and opening of the clamp |
| buffer | the output buffer |
| DAC | the trim DAC with its reference, at codes 0, +8, +63 and -63 |
| total | all of the above in quadrature, at each code |

![Readout noise by term and trim code at three corners (noise bench, extracted core)](noise.png)

The noise bench simulates the drawn core's extraction, and finds the devices ahead of chopper 2 by their nets in it. At tt and ss_cold the broadband term leads (0.73 and 0.61 mV) and every total is within 1 mV (0.88 and 0.70 mV). At ff_hot the bolometers' conductance is 3.2 times larger, so the OTA's terms grow with it: the chopped term reaches 1.09 mV, the broadband term 0.90 mV, most of it between 10 and 100 MHz, and the total 1.53 mV. The DAC adds 0.2 to 0.27 mV at every code but 0, where it is silent.

## Wake-up

After a read the column powers down. A read begins with twake cycles of wake, in which the bias, the OTA, the trim DAC and the reset loop settle, and the row gate closes for the last 5 of them.

![Read against wake length at codes -63, 0 and +63 (wake bench, tt, extracted core)](wake.png)

The wake-up figure is the shortest wake after which every longer wake reads within 1 mV of a 10 us wake, at codes -63, 0 and +63. It is 1.2 us at tt, 1.5 us at ss_cold and 1.2 us at ff_hot (wake bench, extracted core). The OTA's bias lines come up within about 0.3 us of release at tt, and what remains is the reset loop's recovery from the tail rising ahead of the folding sinks, longest at ss_cold, where the bias itself takes 0.5 us. Use a twake of 20 cycles or more (2 us) at any corner.

## Stability

The OTA's loop is measured with the drawn core in the column's surroundings (Cint, col with its 31 unselected row gates, the 2 pF load), integrating and in reset, in both chop states. The phase margin is taken at the upper unity crossing, near 20 MHz. The operating point of the four loops is seeded from a transient of the same circuit settled from power-down, and the bench checks that no bias, OTA or col node moves between the two by more than 2 mV. The integrating loop also crosses unity near 240 Hz, where the integrator's feedback factor rises from zero.

![OTA loop gain, integrating and in reset, in both chop states (ota_loop bench, tt, extracted core)](ota_loop.png)

## Frame and duty cycle (model)

A read is too short to show a whole frame, so the real-number model (model/vencol_column.sv), driven by the sequencer, runs the long records. Run with no parameter file, it takes its drawn values (Cint 2 pF, Cc 1 pF, Ch 0.25 pF, Cp 0.08 pF, an ideal OTA and buffer), as the sequencer bench and the proofs do. When you give it a file (+params=FILE), every parameter must come from that file, including the trim DAC's current at each code that you read, and the model stops with a fatal error that names whatever is missing.

The model bench writes that file from four block decks at the corner: model_col (the OTA's input error over vo in each chop state, the integrator's transfer, col's own conductance and capacitance with vo forced, the branch and DAC currents, the CDS divider and the buffer's transfer), model_switch (the reset path and the reset and clamp charges), model_chop (the chopped gain and the charge per toggle) and model_wake (the bias, DAC and buffer time constants). Each deck runs at a tolerance where halving it moved the model's reads by 0.03 mV or less at tt, and the transistor reads of the bench run at reltol 2.5e-5, where halving it moved model.agree_mv by 0.02 mV (`make model-tolerance`, sweeps/model_tolerance.log). At reltol 1e-4 the charge per toggle was still a third short, and the transistor reads shared that error. The model row of the results comes from the model bench alone at each corner (`signoff sim signoff/vencol.toml model`).

`make model-records` writes sweeps/model_frame.log, from which these figures come (model, tt, parameters from the extracted core and the schematic blocks):

| record | figure |
|---|---|
| time awake in a 32-row frame at 50 Hz (each row a read, then power-down) | 246.4 us, 1.23 % of the 20 ms frame |
| change of a row's read from one frame to the next, from the pixel's heat left after 20 ms | up to 1.64 mV |
| INL over the input ramp, -0.15 to +0.15 V ideal | 0.0090 % of 0.15 V |
| gain error over that ramp | -9.06 % |
| trim DAC over every code, read through the column | 21.8 mV a code, INL 2.18 LSB, DNL 0.20 LSB |

Each pixel heats by about 25 mK in a read and cools with a 10 ms time constant, so 13.5 % of that heat is left when the frame comes back to it. Rows of the same scene therefore read higher in the second frame than in the first, by up to the 1.64 mV above; the record holds two frames, and the geometric sum of 13.5 % a frame puts the excess of later frames near 1.9 mV. If you need the first frame to match the others, run a few frames before you use the data.

## Layout

![The drawn core, 96.4 um by 264.4 um (layout/core.py, drawn by layout/snapshot.py)](core_layout.png)

The input pair is drawn in four halves in common-centroid order with dummies at the row ends, the two halves of each chopper are mirrored about the pair's axis, and Cint, Cc and the ballast are arrays of 18.25 um unit capacitors.

![The sequencer as placed and routed by the kit's stock OpenROAD flow (flow/seq_flow.sh, drawn by flow/snapshot.py)](seq_layout.png)

## What changed from the published design

The column follows the readout of *Low-noise readout circuit of VO2-based uncooled focal plane array* (Chen Xi-Qu, Yi Xin-Jian and Wang Qiang, Journal of Infrared and Millimeter Waves, 2006, vol. 25, no. 4). Section 2 of that paper gives a 5 V-class design with bolometer-current direct injection from a pixel and a blind bolometer, a column-shared CTIA, a source follower into a clamp-type CDS, and an output follower. vencol keeps the direct injection, the CTIA and the clamp-type CDS, and changes the rest where a 1.2 V process demands it.

| change | reason |
|---|---|
| bolometer bias +/-0.3 V about a 0.45 V virtual ground | both bolometer drops, the row gates and the PMOS input pair's common-mode range must fit within 1.14 V, and 0.3 V still drives 15 uA through 20 kOhm at 27 C |
| full scale +/-0.15 V at the CDS output | the OTA's output swings +/-0.2 V about its reset level, and the buffer must follow 0.33 +/- 0.15 V linearly at a 1.14 V supply |
| 7-bit trim DAC at the virtual ground | at 1.5 mV per nA a pixel that differs from its blind by 0.67 % already fills full scale at 27 C, so each column cancels its own offset |
| amplifier buffer in place of source followers | a follower's gate-source drop leaves no range at 1.2 V, so Cc takes vo directly and a unity-gain buffer drives the 5 pF load |
| chopped first stage in the OTA | the paper leaves flicker noise to the CDS (section 2, equations 7 to 10), which removes only what both samples share, whereas a voltage at the virtual ground drives a current through the bolometers that Cint integrates over the whole read. It reaches the output 150 times larger at 27 C and 478 times at 85 C, so the amplifier's offset and flicker would dominate the readout noise |
| 8 pF of ballast on the virtual ground | it lowers the integrating feedback factor so that a 1e9 rad/s OTA keeps 60 degrees of margin |
| trim DAC on a reference of its own | its current noise reaches the output at 1.5 mV per nA at every code, so its mirrors run in strong inversion from a quiet reference rather than from the bias core |

Section 3 of the paper reports 1 mV rms of output noise at a 50 Hz frame rate for its 32 x 32 array. vencol holds its own CDS output to the same 1 mV rms.

## Curves

`make plots` draws noise.png, ota_loop.png, ramp.png and wake.png with vencol/plots.py from a whole run's spec folder (build/signoff/vencol/spec, or one you name), and prints the trim range table. It needs matplotlib, which CI does not install. The layout pictures come from layout/snapshot.py and flow/snapshot.py.
