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
 sequencer (clk, rst_n, read, tint[6:0], twake[7:0]) drives pd, rst, clamp, sel and valid through kit-cell drivers
```

The CDS output is out - vclamp = k Q / Cint with k = Cc / (Cc + Ch + Cp), about 1.5 mV per nA of difference current at Tint = 4 us. A warmer pixel reads positive. Full scale is +/-0.15 V.

## Results

Every figure below is from the schematic (no layout is drawn yet), with estimated wire loads, and names its bench and corner. The corners are tt (1.20 V, 27 C), ss_cold (1.14 V, -20 C, passives wcs) and ff_hot (1.26 V, 85 C, passives bcs). The bench bolometers follow substrate temperature from 20 kOhm at 27 C, so they are 51 kOhm at -20 C and 6.3 kOhm at 85 C. `signoff run signoff/vencol.toml` writes the whole table to build/signoff/vencol/spec/table.md.

| row | bench and figure | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| function | column.gain_error_pct | +/-10 % at tt, +/-20 % | -8.85 | -14.6 | -9.34 | met |
| linearity | ramp.inl_pct, % of 0.15 V | 0.5 at tt, 1.0 | 0.0075 | 0.0113 | 0.0388 | met |
| substrate rejection | substrate.rejection_db | 40 or more | 65.5 | 72.5 | 56.2 | met |
| offset after trim, 30 samples | trim.offset_mv | +/-30 at tt | -12.4 to +13.4 | | | met |
| input offset before trim, 30 samples | trim.vos_input_mv, mean -/+ 3 sigma | reported at tt | -1.95 to +2.41 | | | reported |
| readout noise, estimate, codes 0 and 8 | noise.cds_rms_mv | 1 or less | 3.33 | 1.41 | 10.6 | open |
| readout noise, estimate, codes 0, 8 and +/-63 | noise.cds_rms_full_mv | 1 or less (own row) | 4.90 | 3.13 | 11.5 | open |
| wake-up | wake.settle_us | 2 or less (1, stretch) | 1.3 | 1.5 | 1.1 | met; stretch missed |
| active power | power.active_uw | 250 or less at tt | 221 | | | met |
| power-down current | power.pd_ua | 1 or less at ff_hot, stretch | | | 3.09 | stretch, missed |
| OTA phase margin | ota_loop.pm_deg | 60 or more | 61.7 | 62.3 | 64.2 | met |
| buffer phase margin | buffer_loop.pm_deg | 60 or more | 70.0 | 74.4 | 65.3 | met |
| bias start-up | bias_start.start_ratio | 0.99 or more | 1.00 | 1.00 | 1.00 | met |
| model agreement | model.agree_mv | 2 or less | | | | not built |
| sequencer bench, reset test, flow | seq_bench, seq_flow | | | | | not built |

The figures come from one `signoff run signoff/vencol.toml`, as CI runs it. The trim figures are from the trim bench at tt over 30 mismatch samples; every other figure is one run without mismatch.

Rows marked open stand in signoff/pending with their reason.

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
| pd_in, rst_in, clamp_in, sel_in | digital in | sequencer outputs |
| sel, selb | digital out | row gate drive for the selected pixel |

The sequencer (rtl/vencol_seq.sv) has the ports clk, rst_n, read, tint[6:0] and twake[7:0] in, and pd, rst, clamp, sel, valid and busy out. A read takes twake + tint + 17 cycles of the 10 MHz clock.

| phase | cycles | pd | rst | clamp | sel | valid |
|---|---|---|---|---|---|---|
| sleep | until read | 1 | 1 | 0 | 0 | 0 |
| wake | twake (at least 5) | 0 | 1 | 1 | 1 in the last 5 | 0 |
| integrate | tint | 0 | 0 | 1 | 1 | 0 |
| hold | 1 | 0 | 0 | 0 | 1 | 0 |
| transfer | 10 | 0 | 1 | 0 | 1 | 0 |
| valid | 5 | 0 | 1 | 0 | 1 | 1 |
| end | 1 | 0 | 1 | 0 | 1 | 0 |

## Running it

The project needs `signoff`, the machine's sign-off tool (`signoff help`), together with ngspice, Icarus Verilog, Python 3 with NumPy and pytest, and the IHP SG13G2 kit under PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off.

On a fresh machine, this reads three pixels (zero, +delta and -delta) with the whole column and its sequencer at typical, after a trim search, and prints each read:

    make read

This builds everything, runs the measurement tests and signs off every row at every corner; `.ci/run` calls it:

    make check

`make check` takes about 40 minutes on 8 cores, most of it in the ramp and wake sweeps, since each read is its own ngspice run of about 25 s. While you work, `make sim BENCH=ramp CORNER=ss_cold` runs one bench at one corner, and `make plots` redraws the datasheet's curves from the last run (it needs matplotlib, which CI does not install).

## How the benches read the column

Every read is its own ngspice transient from sleep, driven by vencol/bench.py, because the pixel starts each read at substrate temperature and Icarus under d_cosim runs once a process. All reads of a bench share the header that signoff writes, with its seed, so a trim search and the reads after it keep one mismatch sample. Each bench that reads the column first finds its own trim code in four reads (code 0, a second code for the slope, then the two codes around zero, keeping the nearer). The 10 MHz clock is a digital source that reaches only the sequencer; every other control input has 1 ns edges, and the sequencer's outputs reach the switches through kit cells.

| bench | what it runs | figure |
|---|---|---|
| column | trim, then a zero, a +delta and a -delta row (about +/-0.1 V) | column.gain_error_pct against Tint Cc / ((Cc + Ch) Cint) |
| ramp | trim, then 21 rows in equal conductance steps past +/-0.15 V | ramp.inl_pct over the reads within full scale |
| substrate | trim, then a base read, both bolometers +0.2 %, the pixel alone +0.2 % | substrate.rejection_db |
| trim | the trim search at zero signal, 30 mismatch samples | trim.offset_mv, trim.vos_input_mv |
| wake | twake 5 to 29 cycles and 200 cycles at codes -63, 0 and +63, the pixel offset against each code | wake.settle_us |
| power | one read, then sleep | power.active_uw, power.pd_ua |
| noise | .noise of the OTA at three output levels, of the DAC with its bias at codes 0, 8, +63 and -63, of the buffer, folded by the read | noise.cds_rms_mv and noise.cds_rms_full_mv, estimates |
| ota_loop | loop gain integrating and in reset | ota_loop.pm_deg at the upper crossing |
| buffer_loop | loop gain at unity into 5 pF | buffer_loop.pm_deg |
| bias_start | pd release and supply ramps of 1 us and 1 ms | bias_start.start_ratio |

ngspice has no periodic noise analysis and its devices are silent in transient, so the readout noise is an estimate folded from .noise spectra, and says so.

## Documents

- doc/design_review.rst: the cases that the plan was reviewed against, with their fixes and the benches that show them.
- doc/failures.md: each design failure met, with its cause and fix.
