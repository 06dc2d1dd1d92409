| Figure | Merged | Unmerged | Difference |
|---|---|---|---|
| pout_dbm | 2.1016 | 2.0993 | +0.002 dB |
| pdc_output_mw | 19.181 | 19.167 | +0.072 % |
| segment_unit_ma_p0 | 0.129 | 0.129 | +0.004 % |
| segment_unit_ma_p1 | 0.13256 | 0.13256 | +0.006 % |
| segment_unit_ma_p2 | 0.13784 | 0.13783 | +0.009 % |
| segment_unit_ma_p3 | 0.13667 | 0.13666 | +0.010 % |
| segment_unit_ma_p4 | 0.13637 | 0.13636 | +0.010 % |
| segment_unit_ma_p5 | 0.1342 | 0.13418 | +0.012 % |
| segment_unit_ma_n0 | 0.12931 | 0.1293 | +0.005 % |
| segment_unit_ma_n1 | 0.13275 | 0.13274 | +0.007 % |
| segment_unit_ma_n2 | 0.13776 | 0.13775 | +0.009 % |
| segment_unit_ma_n3 | 0.13668 | 0.13667 | +0.010 % |
| segment_unit_ma_n4 | 0.13641 | 0.13639 | +0.010 % |
| segment_unit_ma_n5 | 0.13424 | 0.13422 | +0.013 % |

Largest per-unit difference: +0.013% (segment_unit_ma_n5)
