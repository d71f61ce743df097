# Sign-off of ed_u2_b4 (long form)

Written by `edtil signoff` (`make signoff UNITS=2 BITS=4`) on 2026-12-17 14:15 UTC; do not edit. Inputs digest `fc6ac441c7e2fbfc` (edtil.evidence.SOURCES: sizes, spec, benches, stimuli, netlist/layout/extraction/measurement code). Wall time 120 min on 6 cores (stages, s: schematic 1, views 39, drc_lvs 122, pex 300, pex_table 6276, model 465).

**Verdict: PASS** — schematic rows pass, post-layout rows pass, Verilog-A pass, DRC pass, LVS pass.

Corners: schematic tt, ss_hot, ff_cold, sf, fs; post-layout tt, ss_hot, ff_cold, sf, fs (conditions per corner in edtil/pdk.py). Monte Carlo: offset_mean 200 dies (seed 1); offset_sigma 200 dies (seed 1); sensitivity 200 dies (seed 1) (sensitivity at tt, ss_hot, ff_cold).

DRC (kit deck, density off): 0 violation(s); LVS (kit deck, deep): match; Verilog-A: worst error 6.9 % of full scale (limit 10 %), pass.

| row | corner | schematic | pass | post-layout | pass | limit | unit |
|---|---|---|---|---|---|---|---|
| conversion_gain | tt | 416 | PASS | 405.5 | PASS | >= 220 <= 620 | uA/V^2 |
| conversion_gain | ss_hot | 279.3 | PASS | 268.9 | PASS | >= 220 <= 620 | uA/V^2 |
| conversion_gain | ff_cold | 506.1 | PASS | 491.7 | PASS | >= 220 <= 620 | uA/V^2 |
| conversion_gain | sf | 413.5 | PASS | 402.5 | PASS | >= 220 <= 620 | uA/V^2 |
| conversion_gain | fs | 417.1 | PASS | 407.3 | PASS | >= 220 <= 620 | uA/V^2 |
| eq4_fit_error | tt | 1.24 | PASS | 1.826 | PASS | <= 10 | % |
| eq4_fit_error | ss_hot | 1.182 | PASS | 1.821 | PASS | <= 10 | % |
| eq4_fit_error | ff_cold | 1.731 | PASS | 2.45 | PASS | <= 10 | % |
| eq4_fit_error | sf | 1.242 | PASS | 1.834 | PASS | <= 10 | % |
| eq4_fit_error | fs | 1.264 | PASS | 1.832 | PASS | <= 10 | % |
| f3db | tt | 15.62 | PASS | 13.47 | PASS | >= 10 | GHz |
| f3db | ss_hot | 14.56 | PASS | 11.03 | PASS | >= 10 | GHz |
| f3db | ff_cold | 14.67 | PASS | 12.96 | PASS | >= 10 | GHz |
| f3db | sf | 18.2 | PASS | 15 | PASS | >= 10 | GHz |
| f3db | fs | 12.94 | PASS | 11.85 | PASS | >= 10 | GHz |
| droop | tt | 3.556 | PASS | 8.319 | PASS | <= 10 | % |
| droop | ss_hot | 4.433 | PASS | 9.035 | PASS | <= 10 | % |
| droop | ff_cold | 3.654 | PASS | 8.643 | PASS | <= 10 | % |
| droop | sf | 3.517 | PASS | 8.311 | PASS | <= 10 | % |
| droop | fs | 3.607 | PASS | 8.29 | PASS | <= 10 | % |
| dump_time | tt | 3.93 | PASS | 4.21 | PASS | <= 40 | ns |
| dump_time | ss_hot | 5.69 | PASS | 5.96 | PASS | <= 40 | ns |
| dump_time | ff_cold | 2.15 | PASS | 2.28 | PASS | <= 40 | ns |
| dump_time | sf | 3.56 | PASS | 3.86 | PASS | <= 40 | ns |
| dump_time | fs | 4.11 | PASS | 4.38 | PASS | <= 40 | ns |
| offset_mean | tt | 0.02719 | PASS | 0.3451 | PASS | <= 3 | mV |
| offset_mean | ss_hot | 0.01565 | PASS | 0.2216 | PASS | <= 3 | mV |
| offset_mean | ff_cold | 0.04058 | PASS | 0.7611 | PASS | <= 3 | mV |
| offset_mean | sf | 0.02589 | PASS | 0.3718 | PASS | <= 3 | mV |
| offset_mean | fs | 0.02536 | PASS | 0.3818 | PASS | <= 3 | mV |
| offset_sigma | tt | 0.4803 | PASS | 0.2245 | PASS | <= 3.8 | mV |
| offset_sigma | ss_hot | 0.1829 | PASS | 0.1508 | PASS | <= 3.8 | mV |
| offset_sigma | ff_cold | 0.7687 | PASS | 0.6432 | PASS | <= 3.8 | mV |
| offset_sigma | sf | 0.491 | PASS | 0.3412 | PASS | <= 3.8 | mV |
| offset_sigma | fs | 0.4542 | PASS | 0.2518 | PASS | <= 3.8 | mV |
| i_int | tt | 176.9 | PASS | 179.2 | PASS | <= 200 | uA |
| i_int | ss_hot | 179.1 | PASS | 181.3 | PASS | <= 200 | uA |
| i_int | ff_cold | 175.2 | PASS | 177.9 | PASS | <= 200 | uA |
| i_int | sf | 176.9 | PASS | 179.3 | PASS | <= 200 | uA |
| i_int | fs | 177 | PASS | 179.3 | PASS | <= 200 | uA |
| i_idle | tt | 32.45 | PASS | 32.6 | PASS | <= 50 | uA |
| i_idle | ss_hot | 33.37 | PASS | 33.57 | PASS | <= 50 | uA |
| i_idle | ff_cold | 31.89 | PASS | 31.99 | PASS | <= 50 | uA |
| i_idle | sf | 32.17 | PASS | 32.32 | PASS | <= 50 | uA |
| i_idle | fs | 32.74 | PASS | 32.89 | PASS | <= 50 | uA |
| area | - | 1.096e+04 | PASS | 1.092e+04 | PASS | <= 1.2e+04 | um^2 |
| hbt_vce_max | tt | 0.8307 | PASS | 0.8319 | PASS | <= 1.2 | V |
| hbt_vce_max | ss_hot | 0.5585 | PASS | 0.5803 | PASS | <= 1.2 | V |
| hbt_vce_max | ff_cold | 1.075 | PASS | 1.085 | PASS | <= 1.2 | V |
| hbt_vce_max | sf | 0.8629 | PASS | 0.8787 | PASS | <= 1.2 | V |
| hbt_vce_max | fs | 0.7957 | PASS | 0.7823 | PASS | <= 1.2 | V |
| hbt_vce_min | tt | 0.7022 | PASS | 0.7019 | PASS | >= 0.4 | V |
| hbt_vce_min | ss_hot | 0.4372 | PASS | 0.4372 | PASS | >= 0.4 | V |
| hbt_vce_min | ff_cold | 0.9513 | PASS | 0.9505 | PASS | >= 0.4 | V |
| hbt_vce_min | sf | 0.7334 | PASS | 0.7335 | PASS | >= 0.4 | V |
| hbt_vce_min | fs | 0.6691 | PASS | 0.6676 | PASS | >= 0.4 | V |
| cmfb_pm | tt | 65.57 | PASS | 66.08 | PASS | >= 45 | deg |
| cmfb_pm | ss_hot | 68.68 | PASS | 70.33 | PASS | >= 45 | deg |
| cmfb_pm | ff_cold | 61.91 | PASS | 60.44 | PASS | >= 45 | deg |
| cmfb_pm | sf | 65.76 | PASS | 66.28 | PASS | >= 45 | deg |
| cmfb_pm | fs | 65.39 | PASS | 65.92 | PASS | >= 45 | deg |
| train_margin | tt | 99.98 | PASS | 99.91 | PASS | >= 20 | % |
| train_margin | ss_hot | 99.98 | PASS | 97.07 | PASS | >= 20 | % |
| train_margin | ff_cold | 99.99 | PASS | 99.89 | PASS | >= 20 | % |
| train_margin | sf | 99.97 | PASS | 99.94 | PASS | >= 20 | % |
| train_margin | fs | 99.97 | PASS | 99.87 | PASS | >= 20 | % |
| sensitivity | tt | 100 | PASS | 100 | PASS | >= 99 | % |
| sensitivity | ss_hot | 100 | PASS | 100 | PASS | >= 99 | % |
| sensitivity | ff_cold | 100 | PASS | 100 | PASS | >= 99 | % |
