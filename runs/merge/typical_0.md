| Figure | Merged | Unmerged | Difference |
|---|---|---|---|
| pout_dbm | 2.1887 | 2.1951 | -0.006 dB |
| pdc_output_mw | 16.635 | 16.66 | -0.148 % |
| segment_unit_ma_p0 | 0.12536 | 0.12541 | -0.042 % |
| segment_unit_ma_p1 | 0.12816 | 0.12823 | -0.056 % |
| segment_unit_ma_p2 | 0.132 | 0.13208 | -0.065 % |
| segment_unit_ma_p3 | 0.13117 | 0.13126 | -0.066 % |
| segment_unit_ma_p4 | 0.13098 | 0.13106 | -0.066 % |
| segment_unit_ma_p5 | 0.12968 | 0.12975 | -0.054 % |
| segment_unit_ma_n0 | 0.12557 | 0.12565 | -0.061 % |
| segment_unit_ma_n1 | 0.12828 | 0.12837 | -0.074 % |
| segment_unit_ma_n2 | 0.13192 | 0.13203 | -0.083 % |
| segment_unit_ma_n3 | 0.13115 | 0.13126 | -0.084 % |
| segment_unit_ma_n4 | 0.13098 | 0.13109 | -0.084 % |
| segment_unit_ma_n5 | 0.12968 | 0.12978 | -0.074 % |

Largest per-unit difference: -0.084% (segment_unit_ma_n4)
