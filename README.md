# edtil — IR-UWB energy-detector compiler for IHP SG13G2

edtil sizes, netlists and characterises the current-reuse energy detector of
`../shared/references/000_b5d964171e618a25.txt` (npn13G2 emitter followers, a triode
four-NMOS passive squarer, and an integrate-and-dump stacked on the same current) on the open
IHP SG13G2 kit, for 1 to 4 squarer units and a 2- to 6-bit integration-capacitor bank, and holds
every size against one specification table at process/voltage/temperature corners and under
mismatch Monte Carlo.

Milestone 1 (this state): specification from hand analysis, the core cell at transistor level
(kit devices only), stimuli, benches, spec checker and planted faults, and a first Verilog-A
view validated against the circuit at tt. Layout, extraction and Optuna sizing follow in their
own issues.

## Two commands on a fresh machine

```
make signoff     # compile and sign off the default detector ed_u2_b4 (2 units, 4-bit bank)
make test        # the test suite (what CI runs: .ci/run)
```

Both create `.venv` from the pinned `requirements.txt` (Python 3.11; `PYTHON=` to choose the
interpreter) and install edtil into it; the CLI is then `.venv/bin/edtil`. They need the tools
that are already on the machine: ngspice (45) and the IHP kit under `$PDK_ROOT/ihp-sg13g2`
(default `PDK_ROOT=/opt/pdk`). A missing kit or tool stops with a one-line error naming it.

* `make signoff` writes `build/ed_u2_b4/ed_u2_b4.spice`, runs the long-form benches at the
  corners tt, ss_hot, ff_cold, sf, fs and a 200-sample mismatch Monte Carlo per corner, prints
  the table `| row | corner | measured | limit | unit | paper | pass |`, writes
  `build/ed_u2_b4/results.json` and the plots `eq4_fit.png`, `train.png`, `offset_mc.png`, and
  exits non-zero if any row fails. At milestone 1 the view is "schematic". Other sizes:
  `make signoff UNITS=3 BITS=5`. Takes ~30 min on 8 cores.
* `make test` runs the short benches at tt, ss_hot and ff_cold with a 20-sample Monte Carlo,
  prints the same table, checks the planted faults (a half-width squarer device must fail the
  eq. (4) fit row; an opened dump switch must fail the dump-time row), the netlists of all 20
  sizes, bad-input handling, the stimuli, the device facts, and the Verilog-A model of ed_u2_b4
  (openvaf without warnings; end-of-window outputs within 10 % of the circuit on every stimulus
  at tt, same decoding). ~15 min on 8 cores.

`make help` lists the other targets (`check`, `netlist`, `stimuli`, `devices`, `clean`).

## CLI

```
edtil netlist  --units N --bits B     # build/ed_uN_bB/ed_uN_bB.spice
edtil check    --units N --bits B [--form short|long] [--corners tt,ss_hot] [--jobs J]
edtil signoff  --units N --bits B [--short]
edtil model    --units N --bits B     # Verilog-A view: characterise, write, compile (openvaf), validate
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
area, npn13G2 Vce max/min, decision margin on the 11001 train), each with its unit, limits,
the bench that measures it and the section of `docs/hand_analysis.md` the limit comes from.
The paper's 287 uW is printed beside the current row as a comparison only. Code and tests read
limits only from there.

## Folder layout

```
edtil/            the compiler (Python)
  pdk.py          the kit: paths, model sections, corners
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
benches/          ngspice control scripts, one per measurement, readable by hand (@name@ fields)
cells/sizes.yaml  the leaf-cell sizes (reviewed data)
spec/detector.yaml the specification table
docs/             hand_analysis.md, devices.md (generated)
tests/cases/      stimuli written by edtil (fifth-order Gaussian pulse trains, 11001 at 1 Mbps)
tests/fixtures/   files taken from elsewhere (none yet)
build/            generated: netlists, results, plots (ignored by git)
```

## The detector at milestone 1 (ed_u2_b4, schematic, short form)

See `docs/hand_analysis.md` for the design and the reasoning; the measured table is printed by
`make test` / `make signoff`. Known shortfalls (the tests mark them as expected failures, the
limits stay): the end-of-window offset sigma under mismatch (4.0 / 5.1 / 6.2 mV at tt / ss_hot /
ff_cold) is above its 3.8 mV limit, and at ss_hot the 11001 reference train decodes with only
~1 % margin against the 20 % limit. Both belong to issue 9 (offset cancellation and sensitivity).
