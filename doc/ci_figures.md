# Sign-off figures before and after the solver change

Every figure of the spec stage, as signoff wrote it to spec/values.csv, in a run of commit cef839d on four cores (default solver, self-heating on) and in the CI run of commit 65b19d3 (KLU, the opamp bench on the default solver, self-heating off in the bandgap benches). The table is typed out by `python -m sasprim.studies.values_table BEFORE AFTER` from the two files, which are run outputs and are not kept. doc/ci_report.md explains each difference.

| row | where | before | after | unit | after less before |
|---|---|---|---|---|---|
| vref_drift | tt | 0.827 | 0.834 | mV | +0.007 |
| opamp_gain | tt | 115.6639 | 115.6639 | dB | equal |
| opamp_gain | ss_cold | 118.7852 | 118.7852 | dB | equal |
| opamp_gain | ff_hot | 89.2851 | 89.2851 | dB | equal |
| bias_opamp_tail | tt temp=0 | 0.476821 | 0.476821 | uA | equal |
| bias_opamp_tail | tt temp=27 | 0.504652 | 0.504652 | uA | equal |
| bias_opamp_tail | tt temp=80 | 0.56806 | 0.56806 | uA | equal |
| bias_opamp_tail | ss_cold temp=0 | 0.419162 | 0.419162 | uA | equal |
| bias_opamp_tail | ss_cold temp=27 | 0.443557 | 0.443557 | uA | equal |
| bias_opamp_tail | ss_cold temp=80 | 0.498985 | 0.498985 | uA | equal |
| bias_opamp_tail | ff_hot temp=0 | 0.550912 | 0.550912 | uA | equal |
| bias_opamp_tail | ff_hot temp=27 | 0.583196 | 0.583196 | uA | equal |
| bias_opamp_tail | ff_hot temp=80 | 0.656915 | 0.656915 | uA | equal |
| bias_opamp_load | tt temp=0 | 0.952606 | 0.952606 | uA | equal |
| bias_opamp_load | tt temp=27 | 1.0082 | 1.0082 | uA | equal |
| bias_opamp_load | tt temp=80 | 1.13484 | 1.13484 | uA | equal |
| bias_opamp_load | ss_cold temp=0 | 0.837861 | 0.837861 | uA | equal |
| bias_opamp_load | ss_cold temp=27 | 0.886618 | 0.886618 | uA | equal |
| bias_opamp_load | ss_cold temp=80 | 0.997398 | 0.997398 | uA | equal |
| bias_opamp_load | ff_hot temp=0 | 1.10016 | 1.10016 | uA | equal |
| bias_opamp_load | ff_hot temp=27 | 1.16461 | 1.16461 | uA | equal |
| bias_opamp_load | ff_hot temp=80 | 1.31177 | 1.31177 | uA | equal |
| bias_comparator_tail | tt temp=0 | 0.945025 | 0.945025 | uA | equal |
| bias_comparator_tail | tt temp=27 | 1.00079 | 1.00079 | uA | equal |
| bias_comparator_tail | tt temp=80 | 1.12743 | 1.12743 | uA | equal |
| bias_comparator_tail | ss_cold temp=0 | 0.830419 | 0.830419 | uA | equal |
| bias_comparator_tail | ss_cold temp=27 | 0.879358 | 0.879358 | uA | equal |
| bias_comparator_tail | ss_cold temp=80 | 0.990218 | 0.990218 | uA | equal |
| bias_comparator_tail | ff_hot temp=0 | 1.09245 | 1.09245 | uA | equal |
| bias_comparator_tail | ff_hot temp=27 | 1.15706 | 1.15706 | uA | equal |
| bias_comparator_tail | ff_hot temp=80 | 1.30405 | 1.30405 | uA | equal |
| bias_comparator_load | tt temp=0 | 0.963957 | 0.963957 | uA | equal |
| bias_comparator_load | tt temp=27 | 1.01977 | 1.01977 | uA | equal |
| bias_comparator_load | tt temp=80 | 1.14694 | 1.14694 | uA | equal |
| bias_comparator_load | ss_cold temp=0 | 0.846045 | 0.846045 | uA | equal |
| bias_comparator_load | ss_cold temp=27 | 0.894998 | 0.894998 | uA | equal |
| bias_comparator_load | ss_cold temp=80 | 1.00623 | 1.00623 | uA | equal |
| bias_comparator_load | ff_hot temp=0 | 1.11545 | 1.11545 | uA | equal |
| bias_comparator_load | ff_hot temp=27 | 1.18016 | 1.18016 | uA | equal |
| bias_comparator_load | ff_hot temp=80 | 1.32795 | 1.32795 | uA | equal |
| bias_ready | tt temp=0 | 0.238494 | 0.238494 | uA | equal |
| bias_ready | tt temp=27 | 0.252415 | 0.252415 | uA | equal |
| bias_ready | tt temp=80 | 0.284132 | 0.284132 | uA | equal |
| bias_ready | ss_cold temp=0 | 0.209722 | 0.209722 | uA | equal |
| bias_ready | ss_cold temp=27 | 0.221929 | 0.221929 | uA | equal |
| bias_ready | ss_cold temp=80 | 0.249665 | 0.249665 | uA | equal |
| bias_ready | ff_hot temp=0 | 0.27549 | 0.27549 | uA | equal |
| bias_ready | ff_hot temp=27 | 0.291634 | 0.291634 | uA | equal |
| bias_ready | ff_hot temp=80 | 0.328498 | 0.328498 | uA | equal |
| bias_supply | tt temp=0 | 1.08371 | 1.08371 | uA | equal |
| bias_supply | tt temp=27 | 1.13287 | 1.13287 | uA | equal |
| bias_supply | tt temp=80 | 1.2502 | 1.2502 | uA | equal |
| bias_supply | ss_cold temp=0 | 0.908369 | 0.908369 | uA | equal |
| bias_supply | ss_cold temp=27 | 0.95528 | 0.95528 | uA | equal |
| bias_supply | ss_cold temp=80 | 1.06394 | 1.06394 | uA | equal |
| bias_supply | ff_hot temp=0 | 1.3131 | 1.3131 | uA | equal |
| bias_supply | ff_hot temp=27 | 1.36458 | 1.36458 | uA | equal |
| bias_supply | ff_hot temp=80 | 1.49199 | 1.49199 | uA | equal |
| bias_start_rail | tt ramp=1m | 1.02937 | 1.02937 | V | equal |
| bias_start_rail | tt ramp=100m | 0.990102 | 0.990102 | V | equal |
| bias_start_rail | ss_cold ramp=1m | 1.16699 | 1.16699 | V | equal |
| bias_start_rail | ss_cold ramp=100m | 1.02174 | 1.02174 | V | equal |
| bias_start_rail | ff_hot ramp=1m | 0.985234 | 0.985234 | V | equal |
| bias_start_rail | ff_hot ramp=100m | 0.982714 | 0.982714 | V | equal |
| bias_start_current | tt ramp=1m | 1.00376 | 1.00376 | uA | equal |
| bias_start_current | tt ramp=100m | 1.00067 | 1.00067 | uA | equal |
| bias_start_current | ss_cold ramp=1m | 0.831894 | 0.831894 | uA | equal |
| bias_start_current | ss_cold ramp=100m | 0.829075 | 0.829075 | uA | equal |
| bias_start_current | ff_hot ramp=1m | 1.30906 | 1.30906 | uA | equal |
| bias_start_current | ff_hot ramp=100m | 1.30574 | 1.30574 | uA | equal |
| bias_stays_on | tt ramp=1m | 0.996891 | 0.996891 |  | equal |
| bias_stays_on | tt ramp=100m | 0.999966 | 0.999966 |  | equal |
| bias_stays_on | ss_cold ramp=1m | 0.996577 | 0.996577 |  | equal |
| bias_stays_on | ss_cold ramp=100m | 0.999963 | 0.999963 |  | equal |
| bias_stays_on | ff_hot ramp=1m | 0.997433 | 0.997433 |  | equal |
| bias_stays_on | ff_hot ramp=100m | 0.999973 | 0.999973 |  | equal |
| opamp_offset | tt, sigma of 30 samples | 0.5198356721934778 | 0.5198356721934778 | mV | equal |
| comparator_offset | tt vdd=2.45, sigma of 30 samples | 1.2850525532956993 | 1.2850525532956993 | mV | equal |
| comparator_offset | tt vdd=2.9, sigma of 30 samples | 1.2849611855080243 | 1.2849611855080243 | mV | equal |
| comparator_offset_nominal | tt vdd=2.45 | -0.0163561 | -0.0163561 | mV | equal |
| comparator_offset_nominal | tt vdd=2.9 | -0.0143858 | -0.0143858 | mV | equal |
| comparator_offset_nominal | ss_cold vdd=2.45 | -0.0153827 | -0.0153827 | mV | equal |
| comparator_offset_nominal | ss_cold vdd=2.9 | -0.0134921 | -0.0134921 | mV | equal |
| comparator_offset_nominal | ff_hot vdd=2.45 | -0.0168561 | -0.0168561 | mV | equal |
| comparator_offset_nominal | ff_hot vdd=2.9 | -0.014796 | -0.014796 | mV | equal |
| comparator_delay | tt vdd=2.45 | 1.91777 | 1.91777 | us | equal |
| comparator_delay | tt vdd=2.9 | 2.52853 | 2.52853 | us | equal |
| comparator_delay | ss_cold vdd=2.45 | 2.10047 | 2.10047 | us | equal |
| comparator_delay | ss_cold vdd=2.9 | 2.76214 | 2.76214 | us | equal |
| comparator_delay | ff_hot vdd=2.45 | 1.70741 | 1.70741 | us | equal |
| comparator_delay | ff_hot vdd=2.9 | 2.27082 | 2.27082 | us | equal |
| vref_drift_corners | tt | 0.827 | 0.834 | mV | +0.007 |
| vref_drift_corners | ss_cold | 2.085 | 2.092 | mV | +0.007 |
| vref_drift_corners | ff_hot | 1.233 | 1.241 | mV | +0.008 |
| vref_window | tt | 1.044653 | 1.044712 | V | +5.9e-05 |
| vref_window | ss_cold | 1.050115 | 1.050168 | V | +5.3e-05 |
| vref_window | ff_hot | 1.041307 | 1.041372 | V | +6.5e-05 |
| vref_line | tt | 0.05 | 0.05 | mV | equal |
| vref_line | ss_cold | 0.052 | 0.052 | mV | equal |
| vref_line | ff_hot | 0.044 | 0.044 | mV | equal |
| vref_model_error | tt | 17.793 | 17.848 | mV | +0.055 |
| vref_model_error | ss_cold | 17.514 | 17.57 | mV | +0.056 |
| vref_model_error | ff_hot | 19.088 | 19.153 | mV | +0.065 |
| vref_delta_error | tt | 1.37645 | 1.37445 | mV | -0.002 |
| vref_delta_error | ss_cold | 1.04045 | 1.04464 | mV | +0.00419 |
| vref_delta_error | ff_hot | 2.72845 | 2.72609 | mV | -0.00236 |
| ready_rail | tt ramp=1m | 1.725199 | 1.725233 | V | +3.4e-05 |
| ready_rail | tt ramp=100m | 1.699144 | 1.699114 | V | -3e-05 |
| ready_rail | ss_cold ramp=1m | 1.822996 | 1.823734 | V | +0.000738 |
| ready_rail | ss_cold ramp=100m | 1.796548 | 1.796558 | V | +1e-05 |
| ready_rail | ff_hot ramp=1m | 1.616124 | 1.616158 | V | +3.4e-05 |
| ready_rail | ff_hot ramp=100m | 1.59085 | 1.59089 | V | +4e-05 |
| ready_edges | tt ramp=1m | 1.0 | 1.0 |  | equal |
| ready_edges | tt ramp=100m | 1.0 | 1.0 |  | equal |
| ready_edges | ss_cold ramp=1m | 1.0 | 1.0 |  | equal |
| ready_edges | ss_cold ramp=100m | 1.0 | 1.0 |  | equal |
| ready_edges | ff_hot ramp=1m | 1.0 | 1.0 |  | equal |
| ready_edges | ff_hot ramp=100m | 1.0 | 1.0 |  | equal |
| ready_dip_edges | tt ramp=1m | 2.0 | 2.0 |  | equal |
| ready_dip_edges | tt ramp=100m | 2.0 | 2.0 |  | equal |
| ready_dip_edges | ss_cold ramp=1m | 2.0 | 2.0 |  | equal |
| ready_dip_edges | ss_cold ramp=100m | 2.0 | 2.0 |  | equal |
| ready_dip_edges | ff_hot ramp=1m | 2.0 | 2.0 |  | equal |
| ready_dip_edges | ff_hot ramp=100m | 2.0 | 2.0 |  | equal |
| vref_margin | tt ramp=1m | 58.2271 | 58.2861 | mV | +0.059 |
| vref_margin | tt ramp=100m | 58.2271 | 58.2861 | mV | +0.059 |
| vref_margin | ss_cold ramp=1m | 62.5721 | 62.6221 | mV | +0.05 |
| vref_margin | ss_cold ramp=100m | 62.5721 | 62.6221 | mV | +0.05 |
| vref_margin | ff_hot ramp=1m | 55.9531 | 56.0221 | mV | +0.069 |
| vref_margin | ff_hot ramp=100m | 55.9531 | 56.0221 | mV | +0.069 |
| startup_off | tt ramp=1m | 3.20821e-05 | 2.15819e-05 | nA | -1.05e-05 |
| startup_off | tt ramp=100m | 2.40101e-05 | 2.3281e-05 | nA | -7.291e-07 |
| startup_off | ss_cold ramp=1m | 3.79333e-06 | 1.02061e-05 | nA | +6.4128e-06 |
| startup_off | ss_cold ramp=100m | 5.16382e-06 | 4.69806e-06 | nA | -4.6576e-07 |
| startup_off | ff_hot ramp=1m | 0.00285459 | 0.00284305 | nA | -1.154e-05 |
| startup_off | ff_hot ramp=100m | 0.00285344 | 0.00285337 | nA | -7e-08 |

31 of 136 values differ as printed.
