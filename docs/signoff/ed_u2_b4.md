# Sign-off of ed_u2_b4 (long form)

Written by `edtil signoff` (`make signoff UNITS=2 BITS=4`) on 2026-12-18 05:39 UTC; do not edit. Inputs digest `c57b4fd61361d504` (edtil.evidence.SOURCES: sizes, spec, benches, stimuli, netlist/layout/extraction/measurement code). Wall time 164 min on 5 cores (stages, s: schematic 4328, views 37, drc_lvs 95, pex 217, pex_table 4797, model 361).

**Verdict: PASS** — schematic rows pass, post-layout rows pass, Verilog-A pass, DRC pass, LVS pass.

Corners: schematic tt, ss_hot, ff_cold, sf, fs; post-layout tt, ss_hot, ff_cold, sf, fs (conditions per corner in spec/detector.yaml, conditions.corners). Monte Carlo: offset_mean 200 dies (seed 1); offset_sigma 200 dies (seed 1); sensitivity 200 dies (seed 1) (sensitivity at tt, ss_hot, ff_cold).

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
| cmfb_pm | tt | 56.72 | PASS | 58.7 | PASS | >= 45 | deg |
| cmfb_pm | ss_hot | 61.4 | PASS | 62.3 | PASS | >= 45 | deg |
| cmfb_pm | ff_cold | 55.36 | PASS | 58.06 | PASS | >= 45 | deg |
| cmfb_pm | sf | 56.59 | PASS | 58.62 | PASS | >= 45 | deg |
| cmfb_pm | fs | 56.92 | PASS | 58.85 | PASS | >= 45 | deg |
| train_margin | tt | 99.98 | PASS | 99.91 | PASS | >= 20 | % |
| train_margin | ss_hot | 99.98 | PASS | 97.07 | PASS | >= 20 | % |
| train_margin | ff_cold | 99.99 | PASS | 99.89 | PASS | >= 20 | % |
| train_margin | sf | 99.97 | PASS | 99.94 | PASS | >= 20 | % |
| train_margin | fs | 99.97 | PASS | 99.87 | PASS | >= 20 | % |
| sensitivity | tt | 100 | PASS | 100 | PASS | >= 99 | % |
| sensitivity | ss_hot | 100 | PASS | 100 | PASS | >= 99 | % |
| sensitivity | ff_cold | 100 | PASS | 100 | PASS | >= 99 | % |

## Common-mode feedback loop

Loop gain T by double injection at the CMFB sense gate, loop closed (benches/cm_loop.cir); the closed-loop common-mode step on the same netlist (benches/cm_step.cir: a current step into each output). Phase margin at each unity-gain crossing (MHz: deg); gain margin at the phase crossings right of -1, and the lower gain margin at a crossing left of -1 (a conditionally stable loop); encirclements of -1 counter-clockwise. The step's dominant pole pair (damping zeta) gives the canonical two-pole loop's margin; the cross-check holds the reading against it (margin - canonical in [-12, 2] deg, crossover / canonical crossover in [0.8, 1.25]).

| view | corner | verdict | crossings (MHz: deg) | GM (dB) | lower GM (dB) | encirclements | step overshoot (%) | zeta | ring (MHz) | canonical PM (deg) | PM - canonical (deg) | crossover / canonical | cross-check |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| schematic | tt | stable | 21.9: 56.7 | 21.77 | - | 0 | 8.01 | 0.6607 | 21.3 | 62.97 | -6.253 | 1.143 | agrees |
| schematic | ss_hot | stable | 14.0: 61.4 | 23.75 | - | 0 | 2.436 | 0.6803 | 14.65 | 64.09 | -2.69 | 1.062 | agrees |
| schematic | ff_cold | stable | 29.8: 55.4 | 21.1 | - | 0 | 13.16 | 0.6493 | 31.53 | 62.3 | -6.942 | 1.056 | agrees |
| schematic | sf | stable | 21.6: 56.6 | 21.88 | - | 0 | 8.279 | 0.6568 | 21.07 | 62.74 | -6.152 | 1.144 | agrees |
| schematic | fs | stable | 22.2: 56.9 | 21.71 | - | 0 | 7.755 | 0.6659 | 21.58 | 63.27 | -6.356 | 1.142 | agrees |
| post-layout | tt | stable | 16.3: 58.7 | 22.03 | - | 0 | 9.937 | 0.7716 | 14.19 | 68.64 | -9.944 | 1.207 | agrees |
| post-layout | ss_hot | stable | 10.6: 62.3 | 23.75 | - | 0 | 5.183 | 0.7734 | 9.855 | 68.72 | -6.422 | 1.131 | agrees |
| post-layout | ff_cold | stable | 22.1: 58.1 | 21.65 | - | 0 | 13.78 | 0.7148 | 23.64 | 65.93 | -7.869 | 1.022 | agrees |
| post-layout | sf | stable | 16.1: 58.6 | 22.18 | - | 0 | 10.09 | 0.7676 | 14.09 | 68.46 | -9.838 | 1.208 | agrees |
| post-layout | fs | stable | 16.5: 58.9 | 21.95 | - | 0 | 9.803 | 0.7752 | 14.31 | 68.8 | -9.949 | 1.209 | agrees |
