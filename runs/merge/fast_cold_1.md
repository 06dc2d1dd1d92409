| Figure | Merged | Unmerged | Difference |
|---|---|---|---|
| pout_dbm | 14.478 | 14.478 | +0.000 dB |
| pdc_output_mw | 84.038 | 83.952 | +0.103 % |
| segment_unit_ma_p0 | 0.54942 | 0.54949 | -0.013 % |
| segment_unit_ma_p1 | 0.55487 | 0.55493 | -0.012 % |
| segment_unit_ma_p2 | 0.56383 | 0.5639 | -0.012 % |
| segment_unit_ma_p3 | 0.56179 | 0.56185 | -0.011 % |
| segment_unit_ma_p4 | 0.56117 | 0.56124 | -0.012 % |
| segment_unit_ma_p5 | 0.5588 | 0.55886 | -0.010 % |
| segment_unit_ma_n0 | 0.55021 | 0.55024 | -0.005 % |
| segment_unit_ma_n1 | 0.55522 | 0.55524 | -0.004 % |
| segment_unit_ma_n2 | 0.56366 | 0.56368 | -0.004 % |
| segment_unit_ma_n3 | 0.56153 | 0.56155 | -0.004 % |
| segment_unit_ma_n4 | 0.5612 | 0.56122 | -0.004 % |
| segment_unit_ma_n5 | 0.55882 | 0.55884 | -0.003 % |

Largest per-unit difference: -0.013% (segment_unit_ma_p0)
