# Sizing the leaf cells with Optuna (`edtil size`, issue 3)

`edtil size` runs a multi-objective Optuna study over ten leaf-cell parameters of
`cells/sizes.yaml` for `ed_u2_b4` (2 units, 4-bit bank). Code: `edtil/sizing.py`; test:
`tests/test_sizing.py`.

```
edtil size --trials 40 --seed 7 [--jobs N] [--study NAME] [--storage URL] [--sampler tpe|nsga2]
           [--timeout S] [--plot docs/sizing_pareto.png] [--write]
```

## One trial

The trial's sizes are the reviewed `cells/sizes.yaml` with the ten parameters replaced. Each trial
runs, in a child process of its own (killed with its ngspice runs after `--timeout`, 900 s):

* `characterise.rf_gain` at tt and ss_hot (short form, 16 decks each): conversion gain, eq. (4)
  fit error over 3-10 GHz, f3db;
* `characterise.window` at tt, ss_hot and ff_cold: droop, dump time, integrating and idle
  current, npn13G2 Vce max/min;
* `characterise.cm_loop` at the same three corners: the CMFB loop's phase margin (the loads'
  size sets its second pole, hand analysis §14);
* `circuit.area_estimate`.

**Objectives**: minimise the eq. (4) fit error (tt), maximise f3db at ss_hot (the corner where
the bandwidth is tightest), minimise i_int (tt) (TPE multi-objective sampler by default,
`--sampler nsga2` for NSGA-II).

**Constraints**: every limit of `spec/detector.yaml` that those benches measure, at every corner
they run at (conversion gain min/max and fit error and f3db at tt and ss_hot, droop, dump time,
i_int, i_idle, Vce max/min and CMFB phase margin at three corners, area): 33 named values
(value - limit)/|limit|, feasible when <= 0, set with Optuna's `Trial.set_constraint`, which
the samplers read. Droop is also held as |droop| <= 10 % (an earlier study found points with
droop of -20 % to -56 % at ss_hot, the output speeding up over the window, which pass the row's
`max: 10` literally but are not integrators within 10 %).

**Layout margin** (`sizing.LAYOUT_RETENTION`): the extracted ed_u2_b4 keeps 82 % of the
schematic f3db at tt and 76 % at ss_hot (12.77 / 15.58 and 10.03 / 13.15 GHz, kpex 2.5D CC),
and 96-97 % of the conversion gain. A trial's schematic f3db and gain are scaled by these
factors before they are held to the limits, so a sized cell keeps its margin after extraction.
Deleting extracted capacitors net by net at ss_hot (10 GHz / 0.5 GHz current ratio, 0.708 with
all of them) shows where the loss is: the emitter nodes sp/sn (0.791 without theirs, ~6 fF of
wiring each), then the gate nodes and the squarer drains (0.725, 0.724).

The offset Monte Carlo and the 11001 pulse train are not in a trial (minutes per corner); the
chosen point is held against the whole table afterwards.

## Parameters and bounds (from docs/hand_analysis.md)

| parameter | sizes.yaml key | range (step) | before | why this range |
|---|---|---|---|---|
| squarer_w | squarer.w (l = 0.13 fixed) | 0.15-0.50 um (0.01) | 0.15 | beta_d scales with W (§5); W/L must stay in triode with Vov - Vds ~ 0.15 V (§6); gate load sets the gate pole (§7) |
| gate_switch_w | gate_switch.w | 0.5-2.0 um (0.1) | 1.0 | R_on ~3 kOhm at 1 um into ~3 fF: gate pole ~20 GHz (§7) |
| npn_nx | npn_nx | 1-2 | 1 | emitter size: follower pole against C_E (§7), Vce (§3) |
| i_hbt | i_hbt | 10-40 uA (1) | 20 | follower gm = I/U_T sets the source pole (§7); current budget (§11) |
| i_dev | i_dev | 4-10 uA (0.5) | 6.5 | squarer current: sizes sinks, loads, replica CG (§4, §11) |
| cg_w | cg.w (l = 1) | 4-16 um (0.5) | 8 | CG input conductance: current division eta (§5), R_o (§8) |
| cg_cascode_w | cg_cascode.w | 2-8 um (0.5) | 4 | NMOS-side R_o (§8), headroom (§2) |
| load_w | load.w (l = 0.5) | 4-16 um (0.5) | 8 | PMOS-side R_o (§8), headroom (§2), CMFB second pole at pg (§14) |
| load_cascode_w | load_cascode.w (l = 0.5) | 4-16 um (0.5) | 8 | PMOS-side R_o (§8) |
| cap_unit | cap_unit.w = l | 9-13 um (0.1) | 11 | droop ~ T/(4 R_o C) (§8), dump tau (§9), area (§12) |

## Storage, parallel workers, resume, failures

* Storage: SQLite `build/sizing/<study>.db` (ignored by git) unless `--storage` gives an RDB URL
  (e.g. `postgresql://...`); the study is created with `load_if_exists`, so a rerun with the same
  name continues it. `--trials N` is the number of finished trials the study should hold, not a
  number to add.
* `--jobs N` worker processes (default: cores), each running one trial at a time (one ngspice
  run per trial, `--sim-jobs` for more). A worker asks for a trial under a file lock beside the
  database, so on one machine a study stops at exactly N.
* A trial whose ngspice fails, crashes or times out is told FAIL with `fail_reason` (a user
  attribute, the first line of the error) and the study goes on.
* Interrupted (Ctrl-C / SIGTERM): the workers end their ngspice runs, tell the running trials
  FAIL (`interrupted`, not counted as done) and queue their parameters again; the next run takes
  them first. A worker killed hard leaves its trial RUNNING without heartbeat; after 40 s it is
  failed as stale and re-queued (`RetryHeartbeatStaleTrialCallback`). No trial is lost.
* The first trial of a new study is the reviewed point itself (enqueued), as the reference.
* `--seed S`: worker k's sampler gets seed S + k. With `--jobs 1` the sequence of trials is
  reproducible; with several workers the order in which trials finish (and so what each new
  trial is sampled from) depends on timing, so only the figures of a given trial reproduce.
* Progress every 30 s on stderr: trials done, running, feasible, best feasible per objective.
* `--write` writes the chosen point into `cells/sizes.yaml`: only the ten parameters' lines and
  `provenance` (study, sampler, seed, trial number, date) change; every other key and comment
  stays.

## The study

Run: `edtil size --study ed_u2_b4_s7 --trials 60 --jobs 4 --seed 7` (TPE, 12 random start-up
trials), started 05:00 UTC on 2026-12-16 and stopped with SIGTERM at 05:42 to leave time for
the checks: **20 trials complete, 0 failed**, 4 left RUNNING (those workers ran code from before
the graceful re-queue was added, so they are the hard-kill case: stale after 40 s, re-queued by
the next run of the study). The machine was shared: load average 11-34 on 8 cores during the
study, so a trial took 98-736 s of wall time.

Feasible trials (all 27 constraints + |droop|), objectives at tt:

| trial | fit error tt % | f3db tt GHz | i_int tt uA | Pareto |
|---|---|---|---|---|
| 0 (before = cells/sizes.yaml) | 1.63 | 12.87 | 158.9 | yes |
| 1 | 1.98 | 14.02 | 123.9 | yes |
| 13 | 1.91 | 11.28 | 140.5 | yes |
| 14 | 1.35 | 12.05 | 172.5 | yes |
| 15 | 1.97 | 11.30 | 133.8 | yes |
| 17 | 1.63 | 12.48 | 149.0 | yes |

Infeasible trials failed on i_int at ss_hot (> 200 uA), f3db < 10 GHz, droop > 10 % at tt, Vce
min < 0.4 V at ss_hot, or |droop| > 10 % at ss_hot (trials 5, 8, 18: -56, -20, -50 %).

**Chosen: trial 17**, the knee of the feasible front (nearest to the best value of every
objective after scaling each to the front's range, `sizing.choose`): the same fit error as the
hand sizing (1.63 %), 10 uA (6 %) less integrating current, 0.4 GHz less bandwidth (12.5 GHz,
still 25 % above the 10 GHz limit), and every window figure inside its limit at three corners
with margin (droop 6.7 / 7.2 / 4.4 %, dump 11.8 / 25.6 / 6.2 ns, Vce 0.44-1.06 V). Trial 1
(14.0 GHz, 124 uA) is better on two objectives but sits at 9.6 % droop at ss_hot.

| parameter | before | trial 17 |
|---|---|---|
| squarer.w | 0.15 | 0.19 |
| gate_switch.w | 1.0 | 0.8 |
| npn_nx | 1 | 1 |
| i_hbt | 20 uA | 19 uA |
| i_dev | 6.5 uA | 4.5 uA |
| cg.w | 8 | 9 |
| cg_cascode.w | 4 | 5.5 |
| load.w | 16 | 8 |
| load_cascode.w | 8 | 5.5 |
| cap_unit | 11 x 11 | 10.2 x 10.2 |

### Trial 17 against the whole table (schematic, short form, tt / ss_hot / ff_cold)

The `edtil check` short-form figures (rf_gain, window, 11001 train, 20-sample mismatch MC per
corner; same `characterise` functions, run on one pool of 4 ngspice runs by a helper), for the
sizes in `cells/sizes.yaml` on 2026-12-16 05:53 UTC and for trial 17, measured side by side
(05:53-06:44 UTC). The `sensitivity` row (added to the spec table by another change while this
ran) was not measured and is left out.

| row | corner | limit | before (cells/sizes.yaml) | trial 17 |
|---|---|---|---|---|
| conversion_gain | tt | >= 220 <= 620 uA/V^2 | 330.8 PASS | 297.3 PASS |
| conversion_gain | ss_hot | >= 220 <= 620 uA/V^2 | 194.7 FAIL | 172.1 FAIL |
| conversion_gain | ff_cold | >= 220 <= 620 uA/V^2 | 416.1 PASS | 380.1 PASS |
| eq4_fit_error | tt | <= 10 % | 1.627 PASS | 1.63 PASS |
| eq4_fit_error | ss_hot | <= 10 % | 1.178 PASS | 1.197 PASS |
| eq4_fit_error | ff_cold | <= 10 % | 2.341 PASS | 2.411 PASS |
| f3db | tt | >= 10 GHz | 12.87 PASS | 12.48 PASS |
| f3db | ss_hot | >= 10 GHz | 8.215 FAIL | 7.757 FAIL |
| f3db | ff_cold | >= 10 GHz | 13.26 PASS | 13.42 PASS |
| droop | tt | <= 10 % | 10.1 FAIL | 9.899 PASS |
| droop | ss_hot | <= 10 % | 0.2746 PASS | 10.12 FAIL |
| droop | ff_cold | <= 10 % | 7.546 PASS | 7.776 PASS |
| dump_time | tt | <= 40 ns | 14.53 PASS | 11.78 PASS |
| dump_time | ss_hot | <= 40 ns | 28.01 PASS | 25.57 PASS |
| dump_time | ff_cold | <= 40 ns | 7.3 PASS | 6.19 PASS |
| offset_mean | tt | <= 3 mV | 0.05657 PASS | 0.1512 PASS |
| offset_mean | ss_hot | <= 3 mV | 0.3564 PASS | 0.09972 PASS |
| offset_mean | ff_cold | <= 3 mV | 0.07261 PASS | 0.09854 PASS |
| offset_sigma | tt | <= 3.8 mV | 2.393 PASS | 0.9583 PASS |
| offset_sigma | ss_hot | <= 3.8 mV | 1.012 PASS | 0.7775 PASS |
| offset_sigma | ff_cold | <= 3.8 mV | 4.115 FAIL | 1.547 PASS |
| i_int | tt | <= 200 uA | 158.9 PASS | 149 PASS |
| i_int | ss_hot | <= 200 uA | 164.2 PASS | 152.2 PASS |
| i_int | ff_cold | <= 200 uA | 153.9 PASS | 145.3 PASS |
| i_idle | tt | <= 50 uA | 39.44 PASS | 39.35 PASS |
| i_idle | ss_hot | <= 50 uA | 39.25 PASS | 39.16 PASS |
| i_idle | ff_cold | <= 50 uA | 40.91 PASS | 40.82 PASS |
| area | - | <= 12000 um^2 | 7096 PASS | 6352 PASS |
| hbt_vce_max | tt | <= 1.2 V | 0.8403 PASS | 0.8364 PASS |
| hbt_vce_max | ss_hot | <= 1.2 V | 0.5617 PASS | 0.5644 PASS |
| hbt_vce_max | ff_cold | <= 1.2 V | 1.053 PASS | 1.056 PASS |
| hbt_vce_min | tt | >= 0.4 V | 0.7085 PASS | 0.7127 PASS |
| hbt_vce_min | ss_hot | >= 0.4 V | 0.4393 PASS | 0.4443 PASS |
| hbt_vce_min | ff_cold | >= 0.4 V | 0.9666 PASS | 0.9675 PASS |
| train_margin | tt | >= 20 % | 23.01 PASS | 9.149 FAIL |
| train_margin | ss_hot | >= 20 % | -26.7 FAIL | -35.59 FAIL |
| train_margin | ff_cold | >= 20 % | 65.32 PASS | 49.77 PASS |
| passed | | | 32/40 | 32/40 |

Both points pass 32 of 39 measured rows. Trial 17 fixes droop at tt and the offset sigma at
ff_cold (4.1 -> 1.5 mV) but fails droop at ss_hot (10.1 %, 7.2 % in its study trial: the window
figures moved between the study and this run, by 2-3 points on droop for both points) and the
decision margin at tt (9 % against 23 %: its conversion gain is 10 % lower, and the threshold
is fixed from the hand beta). **It is not as good as the current sizes on every row, so
cells/sizes.yaml is left as it is**; `edtil size --study ed_u2_b4_s7 --write` would write it.
Rows failing for both: conversion gain and f3db at ss_hot (the trials measure them at tt only),
train margin at ss_hot.


![Pareto front](sizing_pareto.png)

## Benchmark

Wall time of fresh studies of full (short-form) trials, `edtil size --study bench_jN --trials T
--jobs N --seed 1`, 2026-12-16 on the 8-core machine shared with other sessions' ngspice runs
(load average in brackets). "All cores" (8 workers) was not run: the machine's other users
limit this work to 4 ngspice runs at a time.

| workers | trials | wall | trials/min | note |
|---|---|---|---|---|
| 1 | 1 | 89 s | 0.67 | 06:44, load ~25, tests running beside it |
| 2 | 2 | 130 s | 0.92 | 06:46, load ~10, tests running beside it |
| 4 | 4 | 82 s | 2.91 | 06:49, load ~6-9 |
| 4 | 20 | 38 min | 0.52 | the study above, load 11-34 |

A trial is 16 rf decks + 3 window runs + area, one ngspice run at a time: 77-89 s on a lightly
loaded machine, up to 12 min at load 30. The study reached its chosen point (trial 17) 38 min
after it started (05:00:31 -> 05:38:17).
Reproducing: `--jobs 1 --seed S` gives the same sequence of trials; with 4 workers each
worker's sampler is seeded (7+k) but which worker takes which trial number depends on timing,
so the study is not replayed trial by trial (not tested). The figures of trial 17's parameters
reproduce only if the circuit, benches and `cells/sizes.yaml` are the same as on 2026-12-16
05:00, because other changes went in that day (see the check table above, where the window
figures moved).

Test (`tests/test_sizing.py`, "smoke" trials: rf at 3 GHz and the 0.5 GHz reference only,
window at tt): 3 tests, 150 s wall with 2 workers at load ~8-10 (115 s in an earlier run).

