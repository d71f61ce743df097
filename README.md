# edtil — IR-UWB energy-detector compiler for IHP SG13G2

edtil sizes, netlists and characterises the current-reuse energy detector of "A CMOS
Energy-Detector for Impulse-Radio UWB Noncoherent Receivers" (§III; here with npn13G2 emitter
followers, a triode four-NMOS passive squarer, and an integrate-and-dump stacked on the same
current) on the open IHP SG13G2 kit, for 1 to 4 squarer units and a 2- to 6-bit
integration-capacitor bank, and holds every size against one specification table at
process/voltage/temperature corners and under mismatch Monte Carlo.

State: specification from hand analysis; the core cell at transistor level (kit devices
only) with nested chopping for the end-of-window offset; stimuli, benches, spec checker and
planted faults; the layout compiler (kit PCells, DRC- and LVS-clean) with the LEF, xschem symbol
and Verilog-A views; parasitic extraction with kpex and the post-layout table and datasheet; an
Optuna sizer. See "Where the detector stands" below and the issues for what is left.

Block ports (every view): `VDD VSS VIP VIN OP ON ID EN PH PHO IBIAS B0..B<bits-1>`: EN enables
the stack (idle when low), ID integrates (high) or dumps (low), PH and PHO are the inner (32
phases per window) and outer (4 phases) chopper phases, B<k> the bank code, IBIAS a 10 uA
reference current in. `tests/cases/` holds the control waveforms (`id.inc`, `en.inc`, `ph.inc`,
`pho.inc`) with the pulse trains.

## Two commands on a fresh machine

```
make signoff     # compile and sign off the default detector ed_u2_b4 (2 units, 4-bit bank)
make test        # the test suite (what CI runs: .ci/run)
```

Both create `.venv` from the pinned `requirements.txt` (Python 3.11; `PYTHON=` to choose the
interpreter) and `.venv-pex` from `requirements-pex.txt` (klayout-pex needs Python >= 3.12;
`PYTHON312=` to choose it), and install edtil into `.venv`; the CLI is then `.venv/bin/edtil`.
They need the tools that are already on the machine: ngspice (45), KLayout (0.30) with the EDA
Python that runs the kit's DRC/LVS scripts (`PYTHON_EXE`, default `/opt/eda/bin/python`),
openvaf, xschem, openroad (LEF read-back test) and the IHP kit under `$PDK_ROOT/ihp-sg13g2`
(default `PDK_ROOT=/opt/pdk`, `PDK=ihp-sg13g2`; the Makefile exports both). A missing kit or
tool, or a `PDK` naming another kit, stops with a one-line error naming it; in `make test` a test
that needs it fails with that line (no test is left out). `.ci/run` installs the system package
the suite adds (`poppler-utils`, for `pdftotext`; `apt-get update` first).

* `make signoff` signs off `ed_u2_b4` in seven stages: (1) the long-form specification table on
  the schematic at the corners tt, ss_hot, ff_cold, sf, fs with the mismatch Monte Carlo (200
  dies); (2) every view (`build/ed_u2_b4/`: `.spice`, `.cdl`, `.gds`, `.lef`, `.sym`, `.va`);
  (3) the kit's DRC (density rules off for the unfinished block) and LVS (deep) with the finger
  check; (4) extraction with kpex (2.5D, CC); (5) the same long-form table on the extracted
  netlist at the same corners, and the extracted view's systematic offset; (6) the Verilog-A
  model against the circuit at tt, ss_hot, ff_cold and against the extracted view at tt; (7)
  `build/ed_u2_b4/datasheet.md` (both views side by side, each row with its own verdict) and the
  committed summary `docs/signoff/ed_u2_b4.md` (+ `.json`: every row x view x corner, Monte Carlo
  counts and seeds, date, wall time, cores, inputs digest). One verdict counts every row of both
  views, the model check, DRC and LVS; the command exits non-zero if any part fails. Every stage
  prints decks done / queued per corner, the elapsed time and an estimate of the time left every
  30 s. Each simulated table leaves a record tied to the digest of its inputs
  (`edtil/evidence.py`: sizes, spec, benches, stimuli, and the netlist, layout, extraction and
  measurement code) and of the netlist it simulated: a re-run whose inputs did not change reuses
  it and says so (a clean clone simulates everything). Other sizes:
  `make signoff UNITS=3 BITS=5`. Measured wall time: see "Where the detector stands".
* `make test` runs, in two stages side by side: (a) the sign-off flow of ed_u2_b4 in short form
  (`tests/test_signoff.py`, `tests/test_detector.py`): the schematic table at tt, ss_hot and
  ff_cold with the Monte Carlo (20 dies offset, 30 dies sensitivity), every view, DRC, LVS, kpex,
  **every bench of the table on the extracted netlist at tt** (Monte Carlo included), the
  Verilog-A model against both views at tt, the datasheet writer and the verdict, plus the
  planted faults on the schematic; (b) the layouts of the smallest and largest size with the kit
  DRC and LVS, the layout fault-planting stage (`make faults`: squarer at 2x width -> spec check
  (ff_cold gain), follower sinks at 2x width -> integrating-current row, metal short and removed
  via -> LVS, spacing cut -> the kit DRC names M3.b), the layout gates at their limits
  (`tests/test_layout_gates.py`: a rectangle at the minimum space of Metal3 and of Activ passes
  the kit DRC, 5 nm closer fails naming M3.b / Act.b; one MOS 5 nm wider in the CDL, OP/ON pin
  labels swapped in the GDS and OP/ON swapped in the CDL's .SUBCKT line each fail LVS: the kit
  deck holds MOS sizes exactly, and `edtil.verify.lvs` also holds every port to the layout net
  of its name and the schematic's port order to the netlist's, which the kit compare alone
  does not), the checker's conditions against the spec (`tests/test_conditions.py`) and every
  gate of the spec at its limits (`tests/test_gates.py`), the CMFB loop's reading (below) held
  against the common-mode step on ed_u4_b6 at tt and ss_hot with the old loop-break formula
  planted on a copy (`tests/test_cmfb_loop.py`) and the reading's own tests on circuits whose
  loop gain is known in closed form (`tests/test_loop.py`), the views (LEF read back by OpenROAD,
  symbol netlisted by xschem), device finding by connectivity, a short Optuna study, stimuli and
  device facts, and the unmet list's own tests on scratch copies of the tree. It prints the check
  tables, the post-layout figures, one planted-fault table and each stage's duration.

  `make test` ends with the unmet list (below), checked against the declared shortfalls: an
  undeclared failing figure, or a declared one that passes, fails it.

`make help` lists the other targets (`build`, `drc`, `lvs`, `family` (all 20 sizes in parallel,
one table), `family-signoff` (every size extracted, and every bench but the Monte Carlo ones run
on its extracted view at tt, `docs/family.md` and `docs/signoff/family/`), `faults`, `unmet`,
`release`, `check`, `netlist`, `stimuli`, `devices`, `clean`).

## The unmet list

`edtil unmet` (`make unmet`; `make test` prints it last) prints, under the header `UNMET (n)`,
one line per item of the product not yet met or not yet built; it is empty only when every size
is signed off, every view exists, every planted fault ran and was caught, and every part of the
product is built. It starts no simulation (under a second): it reads the committed sign-off
reports (`docs/signoff/<cell>.json` from `make signoff`, `docs/signoff/family/<cell>.json` from
`edtil family --signoff`) and what the last run left in `build/` (`build/<cell>/results.json`,
`build/faults.jsonl`). Each source carries the inputs digest it was made from
(`edtil/evidence.py`: the sizes, the specification, benches, stimuli, pinned packages and the code
that decides a figure or verdict); a source whose digest is not the tree's is stale and its rows
count as not measured. Each line starts with its group:

* **a** a row of `spec/detector.yaml` x view (schematic, post-layout) x corner of its long form
  that is not measured (or not with the long form's Monte Carlo dies), or measured and failing,
  with the best figure, its limit and its source. For the default size (and any size with a
  sign-off report) every such item; for the other sizes, each figure measured failing.
* **b** a size not signed off, one line per missing step: the schematic and post-layout tables in
  long form, the kit DRC with antenna rules, LVS with zero warnings.
* **c** a view missing for a size (netlist, CDL, GDS, LEF, symbol, Verilog-A, datasheet).
* **d** a required planted fault (key device mis-sized, net shorted, net opened, spacing cut,
  half-width squarer device, opened dump switch, the CMFB phase margin read by the old
  loop-break formula) that did not run in this run or was not caught.
* **e** a part not built: the digital LDO of the next release (one line per figure and check of
  its issue, until `spec/ldo.yaml` exists; then its rows are held like the detector's), the
  Monte Carlo at the corners where a row's long form stops short, a post-layout view with wire
  resistance.
* **f** a row that analysis and three recorded attempts show out of reach (declared below with
  the `docs/` section that records them); it stays listed with its best figure.

`docs/shortfalls.yaml` declares every failing item with its reason (the one place for known
shortfalls; the tests' former `KNOWN_SHORTFALL` tables read it). `edtil unmet --check` fails on
a failing item that is not declared and on a declared item whose every fresh figure passes (the
declaration must then go). `make release` (`edtil release`) copies the signed-off views, datasheets
and sign-off summaries into `build/release/<name>/` and tags the commit; it refuses with one line
while the list holds any item outside group f.

## CLI

```
edtil build    --units N --bits B [--check] [--no-va]   # every view into build/ed_uN_bB/
edtil drc      --units N --bits B [--density]          # kit DRC deck
edtil lvs      --units N --bits B                      # kit LVS deck (deep) + finger check
edtil family [--signoff]                               # all 20 sizes: build, DRC, LVS, one table
                                                       # (--signoff: + extraction and the tt benches, docs/family.md)
edtil postcheck --units N --bits B                     # one size: views, DRC, LVS, kpex, tt benches on the extracted view
edtil netlist  --units N --bits B     # build/ed_uN_bB/ed_uN_bB.spice
edtil check    --units N --bits B [--form short|long] [--corners tt,ss_hot] [--jobs J]
edtil signoff  --units N --bits B [--short]
edtil model    --units N --bits B [--corners tt,ss_hot,ff_cold]   # Verilog-A view: characterise, write,
                                      # compile (openvaf), validate against the circuit per corner
edtil size     --trials N --seed S [--jobs J] [--storage URL]   # Optuna study (docs/sizing.md)
edtil unmet [--check]                  # the unmet list (no simulation); --check: against docs/shortfalls.yaml
edtil release                          # collect the signed-off views into build/release/ and tag (refused while the list is open)
edtil summary  --units N --bits B      # rewrite docs/signoff/<cell>.md/.json from a long-form sign-off in build/
edtil stimuli                          # regenerate tests/cases
edtil devices                          # re-measure docs/devices.md
```

Sizes outside 1..4 units or 2..6 bits, non-integers, an unknown corner, a missing kit or tool,
or a failing simulation give one line `edtil: error: ...` naming what to fix (exit 2); files
are written through a temporary name, so nothing half-written is left.

## The specification table

`spec/detector.yaml` is the single source of truth: one row per figure (conversion gain
against eq. (4), square-law fit error over 3-10 GHz, -3 dB frequency, droop over the window,
dump time, end-of-window offset mean and sigma under mismatch MC, integrating and idle current,
area, npn13G2 Vce max/min, CMFB phase margin, decision margin on the 11001 train, and the
sensitivity: the share of mismatch-MC dies that decode 11001 at a stated input), each with its unit, limits,
the bench that measures it and the section of `docs/hand_analysis.md` the limit comes from.
The paper's 287 uW is printed beside the current row as a comparison only. Code and tests read
limits only from there.

It also holds the conditions every figure is measured at (`conditions`): per corner the
temperature, the supply (1.5 V +-10 %) and the kit's library section of each model file (MOS,
HBT, CAP, RES; `_mismatch` for a Monte Carlo die); per form the RF sweep, and per Monte Carlo row
its dies and seed (`mc`, `seed`); for the post-layout view the extraction tool, engine, mode and
RC corner (kpex, 2.5D, CC, nominal: kpex's ihp-sg13g2 technology has no other). The checker
reads them from there only: `tests/test_conditions.py` reads back the decks it writes and the
kpex command line (`tests/conditions_probe.py`, nothing simulated) and compares them with the
spec, and fails on copies of the writer with one condition changed. One verdict,
`edtil.spec.judge`, holds a figure against its row for the checker, the sign-off, the family
flow and the unmet list: None, NaN, infinity or a figure outside what the row's bench measures
(`measurable`: the -3 dB frequency outside the 0.5-30 GHz sweep) fails; a Monte Carlo figure
counts only over the spec's dies of its form. `tests/test_gates.py`, generated from the spec,
holds every row and side at its limit (at it and one step inside pass, one step and 1 % past
fail) at the sizes its limit depends on, the yield at its count boundary (198 of 200 dies pass,
197 fail) and the die counts. The droop row judges the magnitude of the departure from an ideal
integrator (a speeding-up output fails like a leaking one).

The CMFB phase margin (`cmfb_pm`) is read with the loop closed (issue 27; `edtil/loop.py`, hand
analysis §14.1-14.2): the loop gain by double injection at the CMFB sense gate
(`benches/cm_loop.cir`), the margin at every unity-gain crossing, the gain margins, the
encirclements of -1, and the closed-loop common-mode step on the same netlist
(`benches/cm_step.cir`). A loop that is conditionally stable (a phase crossing left of -1) or
unstable (a clockwise encirclement, or a step that does not settle) gets that word and no figure,
and fails the row; so does a sweep too coarse to count (undecided). The margin is held against
the step's damping through the canonical two-pole loop (spec `cmfb_pm.cross_check`: margin minus
the canonical margin in [-12, +2] deg, crossover ratio in [0.8, 1.25]); the sign-off report and
the datasheet carry a CMFB section per view and corner, the family table the word with the
crossover margin. `python -m edtil.inner <sizes>` measures the loop through the CMFB reference
vcm that makes 3- and 4-unit sizes conditionally stable (analysis only, §14.3; no figure of the
spec comes from it).

## Folder layout

```
edtil/            the compiler (Python)
  pdk.py          the kit: paths, tools; the corners as spec/detector.yaml defines them
  circuit.py      one description of the detector per size (devices, sizes, nets)
  netlist.py      SPICE written from that description
  bench.py        fills benches/*.cir templates
  sim.py          batch ngspice runner (parallel, time-outs, one-line errors)
  characterise.py the figures from the bench outputs
  check.py        holds figures against spec/, results.json, table
  stimuli.py      pulse-train and control stimuli for tests/cases
  devices.py      device facts for docs/devices.md
  views/verilog_a.py  the Verilog-A model of each size, v_o = beta/(2C) * integral(v_i^2)
  model_check.py  compiles it with openvaf and compares it with the circuit on tests/cases
  layout/         the layout compiler: plan (rows, clusters, bank order) and draw.py (KLayout, kit PCells)
  views/lef.py    LEF abstract from the GDS; views/symbol.py the xschem symbol
  verify.py       the kit's DRC and LVS decks, verdicts from their reports; finger check
  build.py        `edtil build`: all views, atomically; family.py all 20 sizes
  pex.py          kpex extraction, wrapped as a block with the schematic's ports
  signoff.py, datasheet.py  the sign-off flow and build/<cell>/datasheet.md
  report.py       the committed reports: docs/signoff/<cell>.md/.json, docs/family.md, docs/signoff/family/
  evidence.py     the inputs digest every record and report carries
  unmet.py        the unmet list and `edtil release`
  faults.py       planted faults on generated copies (netlist and GDS)
  sizing.py       the Optuna study over the leaf-cell sizes
benches/          ngspice control scripts, one per measurement, readable by hand (@name@ fields)
cells/sizes.yaml  the leaf-cell sizes (committed data: hand analysis and the sizer's chosen trial)
spec/detector.yaml the specification table
docs/             hand_analysis.md, devices.md (generated), layout.md, sizing.md; shortfalls.yaml (the
                  declared shortfalls); signoff/ (the sign-off reports the unmet list reads)
tests/cases/      stimuli written by edtil (fifth-order Gaussian pulse trains, 11001 at 1 Mbps)
tests/fixtures/   files taken from elsewhere (none yet)
tests/planted/    deliberate test bugs, each planting one fault in a copy a test made: the half-width
                  squarer and the opened dump switch (generated netlist), the sizer's crashing
                  trial (copy of the source tree); the other planted faults are still functions
                  of edtil/faults.py
build/            generated: netlists, results, plots (ignored by git)
```

## Where the detector stands (ed_u2_b4)

Measured figures are printed by `make test` / `make signoff` and written into
`build/ed_u2_b4/datasheet.md`; the reasoning is in `docs/hand_analysis.md`, the layout
compiler in `docs/layout.md`, the sizing study in `docs/sizing.md`, the offset budget in
`docs/offset_budget.md`.

Leaf-cell sizes: the Optuna study `ed_u2_b4_s12` (seed 12, trial 25, `docs/sizing.md`), held to
the limits with the layout's measured bandwidth loss.

**Sign-off (`make signoff`, long form: `edtil signoff --units 2 --bits 4 --jobs 5` on commit
`00bd6f1`, 18 Dec 2026 02:55-05:39 UTC, 164 min on 5 cores beside the family run, inputs digest
`c57b4fd61361d504`): PASS**: all 69 rows x corners of the table pass in both views
(schematic and kpex-extracted) at tt, ss_hot, ff_cold, sf and fs with 200-die Monte Carlo
(sensitivity at tt, ss_hot, ff_cold), DRC 0, LVS match, Verilog-A within 6.9 % of full scale
(schematic at tt, ss_hot, ff_cold; extracted at tt). Table: `docs/signoff/ed_u2_b4.md` (+ `.json`,
which the unmet list reads). Post-layout at tt / ss_hot / ff_cold: gain 405 / 269 / 492 uA/V^2,
f3db 13.5 / 11.0 / 13.0 GHz, droop 8.3 / 9.0 / 8.6 % (limit 10), offset sigma 0.22 / 0.15 / 0.64
mV: the figures of the 17 Dec sign-off (digest `fc6ac441c7e2fbfc`), except the CMFB phase
margin, now read with the loop closed (issue 27): schematic 56.7 / 61.4 / 55.4 / 56.6 / 56.9 deg
and extracted 58.7 / 62.3 / 58.1 / 58.6 / 58.9 deg at tt / ss_hot / ff_cold / sf / fs, every
corner stable with no encirclement and a gain margin of 21.1-23.8 dB, and its reading agreeing
with the common-mode step at every corner of both views (the report's CMFB section; the loop-break
formula had read 65.6 / 68.7 / 61.9 / 65.8 / 65.4 deg). The unmet list still
holds two of its steps: the antenna rules not run and the LVS warnings not counted.

**These reports are stale since two later commits changed sources of the inputs digest** (digest
now `dedf4ba23db750e7`): comment lines of `spec/detector.yaml` and `cells/sizes.yaml` (the paper
cited by title; 'committed' sizes), and `edtil/circuit.py`, whose planted-fault argument went to
`tests/planted/`. The netlist, the CDL and the device list of every one of the 20 sizes are
byte-for-byte what they were (compared before and after the change by a one-off script, not kept),
but by the rule of the digest the unmet list counts the rows of `docs/signoff/` as not measured
until `make signoff` and `edtil family --signoff` run again on the present inputs (not run in
that issue: about six hours of this machine; both ran on 18 Dec in issue 27, below).

Schematic, short form (`edtil check`, tt / ss_hot / ff_cold, 2026-12-16 21:00 UTC): every row
passes. Conversion gain 415 / 279 / 504 uA/V^2, fit error 1.3 / 1.2 / 1.8 %, -3 dB frequency
15.6 / 14.5 / 14.6 GHz, droop 3.6 / 4.4 / 3.7 %, dump 3.9 / 5.7 / 2.2 ns, offset sigma 0.45 /
0.15 / 0.70 mV (20 dies), integrating current 174 / 179 / 170 uA, idle 32-33 uA, CMFB phase
margin 65 / 69 / 62 deg (read by the loop-break formula that issue 27 retired: 56.7 / 61.4 / 55.4
deg with the loop closed, hand analysis §14.1), 11001 decision margin 100 % at each corner's threshold, sensitivity
(20 pulses x 300 mV, 30 dies) 100 % at all three.

CI after issue 27 (`.ci/run` on a clean clone of `9c8840e` with `../shared` beside it, `env -i`
with an empty HOME, pinned to 2 cores with `taskset -c 0,1`, the other six idle, 18 Dec 2026
05:42-06:33 UTC): green, **51 min** (3063 s); both stages 3012 s side by side (the simulation
stage 48 tests, the rest 337), all seven required faults caught (the old CMFB formula among them:
66.5 / 69.4 deg on ed_u2_b4 at tt / ss_hot, -38.3 deg on ed_u4_b6, each outside the cross-check),
`UNMET (162)`. The paragraph below is the run of 17 Dec, kept for its profile.

CI (`.ci/run` on a clean clone of `45231eb` with `../shared` beside it, `env -i` with an empty
HOME, pinned to 2 cores with `taskset -c 0,1`, the other six idle, 17 Dec 2026 16:27-17:48 UTC):
green, **80 min** (4820 s), **over the project's 60-minute bound for CI on 2 cores**. The two stages
ran side by side: the simulation stage 4750 s (the short sign-off 4556 s: schematic table at tt /
ss_hot / ff_cold 2738, views 62, DRC+LVS 162, extraction 340, post-layout table at tt 819,
Verilog-A 422; then the planted half-width squarer 173 and the opened dump switch 20), the rest
2298 s (its longest: the mis-sized squarer's RF benches at three corners 550, the layouts of
ed_u1_b2 and ed_u4_b6 with DRC and LVS 460 and 502, the two sizing studies 223 and 212); all six
required faults caught, `UNMET (161)`. The suite of an earlier commit took 43
min (2571 s) on the same two cores earlier on 17 Dec: every stage of the short sign-off took
1.6-2.1x longer in this run (schematic table 1338 -> 2738 s, DRC+LVS 90 -> 162, extraction 184 ->
340), and a fixed Python loop on one core of this machine took from 2.6 to 4.8 s between
measurements on 17 Dec (3.7 s on cores 0 and 1 after this run), so the bound is met on a fast hour
and missed on a slow one. Where the time goes (one bench per core, tt, short form, ed_u2_b4, CPU
seconds, measured after this run by one-off scripts outside the repository, not kept): the 30-die
pulse-train Monte Carlo of the sensitivity row with its nominal pair 466 on the schematic and 875
on the extracted view, the RF sweep 104 / 162 (schematic / extracted), the 20-die offset Monte
Carlo 148 and the 5-bit train 116 on the extracted view: with three schematic corners and the
extracted tt, the sensitivity Monte Carlo is the largest share of the simulation stage (roughly
2300 of some 6000 CPU seconds, the latter estimated from the stage times, not measured). Saving
only the nodes a deck reads (`.save v(op) v(on)`) took a pulse-train Monte Carlo deck from 38.3 to
27.4 s (schematic, 2 dies) and from 30.4 to 23.3 s (extracted, 1 die) with the same outputs to 0.1
uV; it is not in the product yet: it changes the benches, so it comes with a new sign-off, in the
issue that makes `make signoff` faster (the CI time is its measured target too). On all 8 cores, a
clean clone of an earlier commit: 16.5 min (991 s).

* The first long-form sign-off (200 dies) failed the sensitivity row at ff_cold: 187 / 200
  dies, the '1' collapsing on 13 of them. Cause: the 0.2/0.5 um mirror MB1 that sets the
  squarer's bias branch (its narrow-width threshold put the branch 62 % high at ff_cold, and its
  mismatch pushed the squarer's current past the CMFB's range). MB1 and MBPC are now drawn as
  four series segments of 0.8/0.5 um (same W/L, sigma(Vt)/4, within 2.5 % of the design current
  at every corner): 200 / 200 (`docs/hand_analysis.md` §15).
* The decision row `train_margin` was revised once, at milestone 1: its threshold was half the
  tt hand level at every corner, which contradicts the conversion-gain row's own range (a
  detector at that row's lowest admitted gain clears it by at most 16 %, against 20 %); at
  ss_hot the reference train's '1' read 9.6 mV against 9.97 mV (-4 %, mobility at 125 C). The
  threshold is now half the nominal '1' at the corner, as in the sensitivity row; the limit
  stays; the margin against the tt hand threshold is still reported (datasheet, "Decision").
  Reasoning: `docs/hand_analysis.md` §10, `spec/detector.yaml` `revised`.

Layout of ed_u2_b4 (kit PCells, 82.5 x 132.3 um = 10,915 um^2; all 20 sizes DRC 0 / LVS match,
`docs/layout.md`):

![ed_u2_b4 layout](docs/layout_ed_u2_b4.png)

Post-layout: the extraction showed a systematic end-of-window offset the schematic cannot have
(+1.72 / +1.25 / +1.91 mV at tt / ss_hot / ff_cold, nominal devices): the outer chopper's clock
PHO ran 27 um beside P and not N, and ID/IDB beside one output. The layout compiler now keeps
clocks 1.5 um (spines) / two tracks (Metal4) away from signal wires and runs complementary
clocks side by side: -0.30 / -0.18 / -0.64 mV in the sign-off above (`docs/layout.md`, "Clock
wires"); `make test` holds the clocks' coupling balance and this offset. The Verilog-A model of
each view carries its zero-input offset as a static offset current (`ioff`), fitted with K and
Vk on the offset-free calibration windows.

Post-layout path: kpex names its devices `X$n` (renamed `XE<n>`: `$` is a variable in ngspice's
control language), so the benches find what they name by connectivity (`edtil/netquery.py`): the
npn13G2 self-heating nodes for the `.nodeset`, the followers' collector and emitter nets for the
Vce rows, the CMFB sense transistor (the MOS whose gate is on the net with a MIM cap to each
output) where the loop is broken, and its reference (the pair's other gate). A transient whose
initial operating point diverges (extracted ed_u2_b2, ed_u4_b6 with every block on at t = 0)
is re-run from the node voltages of a plain `op` of the same deck as `.nodeset`, then with
source stepping (both change only the way to the operating point), and on a stalled step with
Gear integration; `SimResult.retried` says which a deck took. The family's
post-layout table at tt is `docs/family.md` (`edtil family --signoff`, 18 Dec 02:53-04:25 UTC on
6 workers, 434 worker-minutes, inputs digest `c57b4fd61361d504`; the committed page was rewritten
from the same records by a second call that re-simulated nothing; one report per size in
`docs/signoff/family/`): all 20 extracted views simulate every bench but the Monte Carlo ones; 2
of 20 (ed_u2_b3, ed_u2_b4) pass every row checked there. Failing as measured (limits unchanged;
each declared with its reason in `docs/shortfalls.yaml` and printed in the unmet list): i_int on
the 1-unit sizes (106-107 uA against 100), droop on the small banks of 2-4 units (10.3-24.9 %),
area from 5 bits up and on ed_u3_b4 and ed_u4_b4, the CMFB loop of ed_u3_b2 .. ed_u3_b5 and of
every 4-unit size (conditionally stable, read with the loop closed since issue 27: margins at the
crossover 37.4-47.9 deg, lower gain margins 18-51 dB; the loop through the CMFB reference vcm,
hand analysis §14.3), and the nominal offset of ed_u3_b3 (+3.28 mV). The 2-unit sizes read
54.3-61.0 deg, ed_u3_b6 49.2 deg, the 1-unit sizes 72.8-77.1 deg. The page's CMFB section also
holds each size's reading against its common-mode step: five extracted sizes fall outside the
cross-check's band there (hand analysis §14.2 says why; the band is open work).

Simulation time: the pulse trains are evaluated as the continuous pulse (a B-source of time
gated by a 20 ps breakpoint grid, `tests/cases/README.md`) instead of a 5 ps PWL: 2.9x fewer
time points; ngspice runs one model-evaluation thread per deck and edtil queues all decks of
a check on one pool of cores (`--jobs`).

Tools and packages: everything named in the issues was served; klayout-pex runs in its own
venv on the first Python >= 3.12 that runs (this machine's `python3.12` pyenv shim does not;
the Makefile then takes /root/.pyenv/versions/3.12.1, or 3.13).
