| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ota_phase_margin | at least 60 | 66.614 | deg | tt_bcs | 66.614 | 76.484 | met on the schematic |
| ota_gain | at least 80 | 85.961 | dB | ff_hot_low | 85.961 | 94.119 | met on the schematic |
| ota_bandwidth | at least 1e+09 | 1.0481e+09 | rad/s | tt_wcs | 1.0481e+09 | 1.9658e+09 | met on the schematic |
| buffer_phase_margin | at least 60 | 66.528 | deg | tt_bcs | 66.528 | 73.109 | met on the schematic |
| bias_startup | at least 0.99 | 0.99996 |  | ss_hot_low | 0.99996 | 1 | met on the schematic |
| dac_lsb | at least 11.25, at most 18.75 | 17.686 | nA | tt_bcs | 13.043 | 17.686 | met on the schematic |
| dac_sign_match | at least -2, at most 2 | -1.9294 | % | ff_hot_low | -1.9294 | 0.35269 | met on the schematic |
| dac_first_step_up | at most 2 | 1.0046 | LSB | ss_hot_low | 0.99233 | 1.0046 | met on the schematic |
| dac_first_step_down | at most 2 | 0.88547 | LSB | ff_hot_low | 0.84006 | 0.88547 | met on the schematic |
| dac_settle | at most 0.5 | 0.43607 | us | tt_wcs | 0.34708 | 0.43607 | met on the schematic |
| hold_droop | at most 0.3 | 0.0228 | mV | ff_hot_low | 0.002 | 0.0228 | met on the schematic |
| row_gate | at most 330 | 175.78 | Ohm | ss_hot_low | 59.759 | 175.78 | met on the schematic |
