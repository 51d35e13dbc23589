| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest oscillator frequency | at most 2904 | 2687.57 | MHz | tt | 2566.49 | 2687.57 | met on the schematic |
| Ten cycles from lock | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Ten cycles from lock | at least 1 | 0 |  | ss_m40 | 0 | 1 | missed on the schematic |
| Least loop bandwidth | at least 1 | 1.1323 | MHz | ss_m40 | 1.1323 | 1.3474 | met on the schematic |
| Reference spur | at most -45 |  | dBc |  |  |  | not measured |
| Pump mismatch, mean +- 3 sigma | at least -5, at most 5 | 1.6984 | % | tt, 3sigma of 30 samples | -1.4234 | 1.6984 | met on the schematic |
| Failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations | at most 0 |  |  |  |  |  | not measured |
