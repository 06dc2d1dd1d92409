| Figure | Merged | Unmerged | Difference |
|---|---|---|---|
| pout_dbm | 14.49 | 14.491 | -0.001 dB |
| pdc_output_mw | 75.641 | 75.649 | -0.010 % |
| segment_unit_ma_p0 | 0.52676 | 0.52696 | -0.039 % |
| segment_unit_ma_p1 | 0.53079 | 0.53106 | -0.050 % |
| segment_unit_ma_p2 | 0.5368 | 0.53711 | -0.058 % |
| segment_unit_ma_p3 | 0.53556 | 0.53587 | -0.059 % |
| segment_unit_ma_p4 | 0.5352 | 0.53552 | -0.059 % |
| segment_unit_ma_p5 | 0.53572 | 0.53597 | -0.047 % |
| segment_unit_ma_n0 | 0.52781 | 0.52767 | +0.027 % |
| segment_unit_ma_n1 | 0.53153 | 0.53139 | +0.025 % |
| segment_unit_ma_n2 | 0.53719 | 0.53707 | +0.023 % |
| segment_unit_ma_n3 | 0.53586 | 0.53574 | +0.023 % |
| segment_unit_ma_n4 | 0.53573 | 0.53561 | +0.022 % |
| segment_unit_ma_n5 | 0.5362 | 0.53607 | +0.024 % |

Largest per-unit difference: -0.059% (segment_unit_ma_p4)
