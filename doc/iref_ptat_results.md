<!-- Written by bin/cell-results signoff/iref.toml doc/iref_ptat_results.md; do not edit. -->

Made by `bin/cell-results signoff/iref.toml doc/iref_ptat_results.md` at commit 7a6b0f6, through `signoff sim` at each corner.

Schematic netlist:

| Figure | Bench | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|---|
| Output current (nA) | ptat_dc | 253 | 168 | 428 | about 250 at tt |
| Core current (nA) | ptat_dc | 1075 | 671 | 1884 |  |
| V(RPT), R_P drop (mV) | ptat_dc | 64.7 | 47.2 | 99.4 | above 20 mV floor |
| Least V_DS margin above 4 phi_t (mV) | ptat_dc | 66.2 | 49.4 | -44 | 50 |
| Line, 0.9 V to 1.32 V (%/V) | ptat_supply | 0.628 | 0.586 | 0.958 | at most 1 |
| Drift, box (ppm/°C) | ptat_temp | 4227 | 4076 | 4503 |  |
| Rising with temperature (1 = yes) | ptat_temp | 1 | 1 | 1 | 1 |
| Current at -40 °C (nA) | ptat_temp | 189 | 168 | 215 |  |
| Current at 125 °C (nA) | ptat_temp | 365 | 319 | 428 |  |
| Settling, 1 us ramp (us) | ptat_startup | 9.16 | 14.4 | 4.2 | at most 20 |
| Settling, 10 us ramp (us) | ptat_startup | 6.53 | 13 | 0.499 | at most 20 |
| Settling, 100 us ramp (us) | ptat_startup | 0 | 0 | 0 | at most 20 |
| Settling, 1 ms ramp (us) | ptat_startup | 0 | 0 | 0 | at most 20 |
| Start-up current (% of loop) | ptat_leak | 0.00926 | 8.27e-05 | 0.33 | below 2 |

Extracted netlist (Magic, as signoff simulates it):

| Figure | Bench | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|---|
| Output current (nA) | ptat_dc | 252 | 167 | 426 | about 250 at tt |
| Core current (nA) | ptat_dc | 1071 | 668 | 1878 |  |
| V(RPT), R_P drop (mV) | ptat_dc | 64.7 | 47.2 | 99.4 | above 20 mV floor |
| Least V_DS margin above 4 phi_t (mV) | ptat_dc | 66.1 | 49.3 | -44.2 | 50 |
| Line, 0.9 V to 1.32 V (%/V) | ptat_supply | 0.627 | 0.585 | 0.948 | at most 1 |
| Drift, box (ppm/°C) | ptat_temp | 4233 | 4080 | 4510 |  |
| Rising with temperature (1 = yes) | ptat_temp | 1 | 1 | 1 | 1 |
| Current at -40 °C (nA) | ptat_temp | 188 | 167 | 214 |  |
| Current at 125 °C (nA) | ptat_temp | 364 | 318 | 426 |  |
| Settling, 1 us ramp (us) | ptat_startup | 9.77 | 16.3 | 3.99 | at most 20 |
| Settling, 10 us ramp (us) | ptat_startup | 7.11 | 14.8 | 0.919 | at most 20 |
| Settling, 100 us ramp (us) | ptat_startup | 0 | 0 | 0 | at most 20 |
| Settling, 1 ms ramp (us) | ptat_startup | 0 | 0 | 0 | at most 20 |
