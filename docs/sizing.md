# Sizing the leaf cells with Optuna (`edtil size`, issue 3)

`edtil size` runs a multi-objective Optuna study over ten leaf-cell parameters of
`cells/sizes.yaml` for `ed_u2_b4` (2 units, 4-bit bank). Code: `edtil/sizing.py`; test:
`tests/test_sizing.py`.

```
edtil size --trials 40 --seed 7 [--jobs N] [--study NAME] [--storage URL] [--sampler tpe|nsga2]
           [--out DIR] [--plot docs/sizing_pareto.png] [--write]
```

## One trial

The trial's sizes are the committed `cells/sizes.yaml` with the ten parameters replaced. Each trial
runs, in a child process of its own (no wall-clock limit: the trial ends when its simulations
end, each bounded by its deck, a transient of fixed stop time and maximum step or an AC sweep of
fixed points, and by ngspice's own step and iteration limits; its ngspice runs are called
without a time-out):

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

* Storage: SQLite `<study>.db` in `--out` (default `build/sizing/`, ignored by git) unless
  `--storage` gives an RDB URL
  (e.g. `postgresql://...`); the study is created with `load_if_exists`, so a rerun with the same
  name continues it. `--trials N` is the number of finished trials the study should hold, not a
  number to add.
* `--jobs N` worker processes (default: cores), each running one trial at a time (one ngspice
  run per trial, `--sim-jobs` for more). A worker asks for a trial under a file lock in `--out`,
  so on one machine a study stops at exactly N.
* A trial whose ngspice fails or crashes, or whose child process dies before it sends a result,
  is told FAIL with `fail_reason` (a user attribute, the first line of the error) and the study
  goes on.
* Interrupted (Ctrl-C / SIGTERM): the workers end their ngspice runs, tell the running trials
  FAIL (`interrupted`, not counted as done) and queue their parameters again; the next run takes
  them first. A worker killed hard leaves its trial RUNNING without heartbeat; after 40 s it is
  failed as stale and re-queued (`RetryHeartbeatStaleTrialCallback`). No trial is lost.
* The first trial of a new study is the committed point itself (enqueued), as the reference.
* `--seed S`: worker k's sampler gets seed S + k. With `--jobs 1` the sequence of trials is
  reproducible; with several workers the order in which trials finish (and so what each new
  trial is sampled from) depends on timing, so only the figures of a given trial reproduce.
* Progress every 30 s on stderr: trials done, running, feasible, best feasible per objective.
* `--write` writes the chosen point into `cells/sizes.yaml`: only the ten parameters' lines and
  `provenance` (study, sampler, seed, trial number, date) change; every other key and comment
  stays.

## The studies

### ed_u2_b4_s12: the sizes in `cells/sizes.yaml` (16 Dec 2026)

Run: `edtil size --study ed_u2_b4_s12 --trials 36 --jobs 6 --seed 12` on the circuit of commit
785f4c4 (bias mirrors stacked, §15), cores 2-7 of the 8-core machine; 36 trials complete, 0
failed, in 2323 s (0.93 trials/min; a trial is 3 x 16 RF decks + 3 window + 3 CMFB-loop runs,
358-424 s each). The first trial is the committed point of the time (the hand sizes).

Feasible trials (all 33 constraints with the layout margin, + |droop|): 10 of 36. The hand
sizes (trial 0) are **not** feasible once the layout's bandwidth loss is applied: schematic
f3db 14.2 / 13.1 / 12.3 GHz (tt / ss_hot / ff_cold) gives an estimated 9.7 GHz after layout at
ff_cold. Infeasible trials failed on f3db at ss_hot or ff_cold, i_int at ss_hot, the conversion
gain's upper limit at ff_cold, the CMFB phase margin at ff_cold, or the area estimate.

Feasible Pareto front (objectives: fit error at tt, worst-corner estimated post-layout f3db,
i_int at tt; schematic f3db and CMFB phase margin at tt / ss_hot / ff_cold beside; the margins
of this study were read by the loop-break formula that hand analysis §14.1 retires (issue 27), which
flattered ed_u2_b4 by ~9 deg at tt; a study run now reads the loop closed, and a trial whose loop
is not plainly stable gets no margin and is infeasible):

| trial | fit % | f3db est. after layout, worst (GHz) | i_int tt (uA) | f3db schematic (GHz) | CMFB PM (deg) | area est. (um^2) |
|---|---|---|---|---|---|---|
| 3 | 1.29 | 10.89 | 166.4 | 15.3 / 14.3 / 14.2 | 73 / 75 / 70 | 10,921 |
| 23 | 1.22 | 11.06 | 187.9 | 15.6 / 15.0 / 14.1 | 65 / 68 / 61 | 10,802 |
| **25 (chosen)** | 1.26 | 11.08 | 174.4 | 15.6 / 14.5 / 14.6 | 65 / 69 / 62 | 10,948 |
| 28 | 1.21 | 11.06 | 192.5 | 15.6 / 15.1 / 14.1 | 65 / 68 / 61 | 10,855 |
| 30 | 1.40 | 10.18 | 163.7 | 15.1 / 13.4 / 14.1 | 65 / 68 / 61 | 10,960 |
| 32 | 1.30 | 10.97 | 166.6 | 15.5 / 14.4 / 14.5 | 69 / 71 / 65 | 10,955 |

**Chosen: trial 25**, the knee of the front (`sizing.choose`: nearest the ideal after scaling
each objective to the front's range), reached 1,947 s after the study started. Written into
`cells/sizes.yaml` by `edtil size --study ed_u2_b4_s12 --trials 36 --write` (provenance line).

| parameter | hand sizes (trial 0) | trial 25 | what it buys |
|---|---|---|---|
| squarer.w | 0.15 | 0.21 um | beta_d (gain) against the gate load |
| gate_switch.w | 1.0 | 2.0 um | half the gate switch's R_on: the gate pole (§7) at ff_cold |
| i_hbt | 20 | 27 uA per unit | follower gm: the emitter pole, the post-layout limit (sp/sn wiring) |
| i_dev | 6.5 | 4.5 uA | less squarer current; pays for the followers |
| cg.w | 8 | 13 um | current division eta (§5) |
| cg_cascode.w | 4 | 7 um | NMOS-side R_o (§8) |
| load.w | 8 | 6.5 um | smaller load gates: the CMFB's second pole (§14), PM 47 -> 62 deg at ff_cold |
| load_cascode.w | 8 | 11.5 um | PMOS-side R_o (§8) |
| cap_unit | 11 x 11 | 9.6 x 9.6 um | area; gain beta/2C up 1.3x; droop 2.7 -> 3.6 % (tt) |
| npn_nx | 1 | 1 | |

**Held against the whole table afterwards** (`edtil check`, short form, tt / ss_hot /
ff_cold, 16 Dec 21:00 UTC): 43 / 43 rows pass. Conversion gain 415 / 279 / 504 uA/V^2, fit
1.26 / 1.18 / 1.80 %, f3db 15.6 / 14.5 / 14.6 GHz, droop 3.6 / 4.4 / 3.7 %, dump 3.9 / 5.7 /
2.2 ns, offset sigma 0.45 / 0.15 / 0.70 mV (20 dies), i_int 174 / 179 / 170 uA, idle 32-33
uA, CMFB PM 65 / 69 / 62 deg, sensitivity 100 % (30 dies) at all three and 200 / 200 dies at
ff_cold ('1' 10.98 +- 0.87 mV, lowest die 8.09 against the 5.65 mV threshold).
**After layout** (kpex 2.5D CC, short RF bench): f3db 13.34 / 10.94 / 12.80 GHz (the study
estimated 11.08 for the worst corner; the hand sizes gave 10.03 at ss_hot), gain 405 / 269 /
492 uA/V^2. With i_dev = 4.5 uA the tracking diode MTD came out 0.225 um wide and did not pass
LVS; every NMOS mirror branch below 0.8 um is now drawn as series segments (`mirror_min_w`),
which the sign-off then runs with.

Reproducing: `edtil size --study NEW --trials 36 --jobs 6 --seed 12` seeds worker k's TPE
sampler with 12 + k; with several workers the order in which trials finish (and so what each
new trial is sampled from) depends on timing, so the study is not replayed trial by trial; with
`--jobs 1` it is. A trial's figures do reproduce: `sizing.evaluate` of trial 25's parameters is
the same set of deterministic ngspice runs (the 21:00 check above reproduced the study's f3db
15.6 / 14.52 / 14.61 GHz, fit 1.255 %, i_int 174.4 uA to the digits printed).

### ed_u2_b4_s11 (superseded)

`--trials 40 --jobs 2 --seed 11` on the circuit before the bias-mirror fix (§15), 81 min on 2
cores (0.49 trials/min, the machine running the sign-off beside it). Its front, judged with the
layout margin, held trials 0, 19, 24, 32 (best f3db 13.7 GHz at ss_hot, schematic); the fix
moved the nominal bias by up to 60 % at ff_cold, so its figures no longer describe the circuit
and no point of it was adopted.

### ed_u2_b4_s7 (milestone 3's first study, superseded)

20 trials on the circuit of the 16 Dec morning (before nested chopping and the CMFB redesign);
its chosen trial 17 was not better than the hand sizes on the whole table and was not adopted.

![Pareto front](sizing_pareto.png)

## Benchmark

Measured 16 Dec 2026 on this 8-core machine (each study pinned to its cores with `taskset`; other
work ran on the remaining cores):

| study | workers (cores) | trial | trials | wall | trials/min | time to the chosen point |
|---|---|---|---|---|---|---|
| ed_u2_b4_s12 | 6 (6) | RF at 3 corners + 3 window + 3 CMFB loop (358-424 s per trial) | 36 | 2323 s | 0.93 | 1947 s (trial 25) |
| ed_u2_b4_s11 | 2 (2) | RF at 2 corners + 3 window + 3 CMFB loop (200-260 s per trial) | 40 | 4881 s | 0.49 | - (not adopted) |

A trial runs its ngspice decks one at a time in its worker, so the rate grows with the workers
until the cores are used: ~0.16 trials/min per worker for the three-corner trial. (The first
study's benchmark, one-corner trials on a machine shared with other sessions: 0.67 trials/min
with 1 worker, 0.92 with 2, 2.91 with 4.)

Test (`tests/test_sizing.py`, "smoke" trials: rf at 3 GHz and the 0.5 GHz reference at the three
RF corners, window at tt): a study resumed after SIGTERM loses no trial, a trial whose ngspice
fails is recorded FAIL with its reason and the study goes on; 3 tests, ~150 s on 2 cores.

