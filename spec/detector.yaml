# Specification table of the edtil energy detector: the single source of truth.
# Limits hold for the default detector ed_u2_b4 (2 squarer units, 4-bit bank) at the
# operating code (all bank bits on); rows marked `scale: units` scale their limits by
# units/2 for other sizes. A row with `measurable` fails a figure outside that range (its
# bench measures nothing there). Every limit comes from docs/hand_analysis.md (section named in
# `hand`); `paper` is the figure of "A CMOS Energy-Detector for Impulse-Radio UWB Noncoherent Receivers" (§IV), printed
# beside for comparison only. Milestone 1 (2026-12-16) set these limits; a limit changes
# only for a written engineering reason, recorded under `revised`.
corners:                         # the corners each form measures (short: CI, long: sign-off)
  short: [tt, ss_hot, ff_cold]
  long: [tt, ss_hot, ff_cold, sf, fs]
# The conditions every figure is measured at. The checker reads them from here and nowhere else;
# tests/test_conditions.py parses the decks it writes and the extraction command against them.
conditions:
  # per corner: temperature (degC), supply (V, nominal 1.5 V +-10 %), the kit's library section
  # of each model file (a Monte Carlo die takes the MOS and HBT sections with `_mismatch`)
  libraries: {mos: cornerMOSlv.lib, hbt: cornerHBT.lib, cap: cornerCAP.lib, res: cornerRES.lib}
  mismatch_suffix: {mos: _mismatch, hbt: _mismatch}
  mc_dies_per_deck: 2
  corners:
    tt:      {temp: 27,  vdd: 1.5,  mos: mos_tt, hbt: hbt_typ, cap: cap_typ, res: res_typ}
    ss_hot:  {temp: 125, vdd: 1.35, mos: mos_ss, hbt: hbt_wcs, cap: cap_wcs, res: res_typ}
    ff_cold: {temp: -40, vdd: 1.65, mos: mos_ff, hbt: hbt_bcs, cap: cap_bcs, res: res_typ}
    sf:      {temp: 27,  vdd: 1.5,  mos: mos_sf, hbt: hbt_typ, cap: cap_typ, res: res_typ}
    fs:      {temp: 27,  vdd: 1.5,  mos: mos_fs, hbt: hbt_typ, cap: cap_typ, res: res_typ}
  # per form: the RF bench's sweep (benches/rf_gain.cir): eq. (4) fit frequencies x peak
  # amplitudes, and the -3 dB sweep at bw_amp against its first frequency. A Monte Carlo row's
  # dies and seed per form are the row's `mc` and `seed`; deck k of a row's Monte Carlo draws
  # with `setseed seed*1000+k` (mc_dies_per_deck dies per deck), so a seed gives the same dies on any machine.
  sweeps:
    short: {fit_GHz: [3, 6.5, 10], amp_V: [0.0, 0.05, 0.1, 0.15], bw_GHz: [0.5, 15, 20, 30], bw_amp_V: 0.1}
    long: {fit_GHz: [3, 4, 5, 6.5, 8, 10], amp_V: [0.0, 0.025, 0.05, 0.1, 0.15],
           bw_GHz: [0.5, 1, 2, 12, 15, 20, 25, 30], bw_amp_V: 0.1}
  # the CMFB loop (benches/cm_loop.cir, benches/cm_step.cir, edtil/loop.py): the double
  # injection's AC sweep (points per decade, start, stop: from where T is real to where |T| <<
  # 1), and the closed-loop common-mode step on the same netlist: a current step of step_uA into
  # each output at t_step_ns, run t_after_ns past it with at most max_step_ns per time step
  cm_loop: {points_per_decade: 200, f_start_Hz: 1, f_stop_Hz: 1.0e+11, step_uA: 2, t_step_ns: 100,
            t_after_ns: 10000, max_step_ns: 1}
  # the post-layout view: klayout-pex on the GDS against the CDL, 2.5D engine, coupling
  # capacitances (mode CC), the kit's MIM caps as devices (blackbox). kpex's ihp-sg13g2
  # technology holds one set of layer thicknesses and permittivities and takes no RC-corner
  # option: one RC corner, nominal. No wire resistance (mode RC aborts on npn13G2, kit notes);
  # the unmet list holds the RC-corner and wire-resistance extractions as not built.
  extraction: {tool: kpex, engine: 2.5D, mode: CC, blackbox: true, rc_corners: [nominal], wire_resistance: false}
reference_input:
  case: train_11001_a300m_n40      # tests/cases: 300 mV peak, 40 pulses per '1' bit
  energy_per_bit: 3.0614e-10       # V^2 s, edtil.stimuli.bit_energy(0.3, 40)
rows:
  - id: conversion_gain
    name: conversion gain beta of eq. (4), i_o = beta*v_i^2, at 3 GHz
    unit: uA/V^2
    min: 220
    max: 620
    scale: units
    bench: benches/rf_gain.cir
    hand: "§5 conversion gain: beta = N*beta_d*k_g*k_s*eta = 379 uA/V^2 (tt); limits 0.58x..1.64x: mu*Cox spans 0.62x..1.26x over the corners (docs/devices.md) and eta, k_g, k_s +-10 %"
  - id: eq4_fit_error
    name: square-law fit error against eq. (4), 3-10 GHz, 50-150 mV peak (no intercept)
    unit: "%"
    max: 10
    bench: benches/rf_gain.cir
    hand: "§6 square law: triode holds while |v_i|/2 < Vov - Vds = 0.16 V; residual from Vds modulation and current division < 10 %"
  - id: f3db
    name: -3 dB frequency of the average output current (vs 0.5 GHz)
    unit: GHz
    min: 10.0
    # the -3 dB sweep spans 0.5-30 GHz in both forms: a ratio that never crosses -3 dB inside it
    # has no figure (reported as outside the sweep) and fails
    measurable: [0.5, 30]
    bench: benches/rf_gain.cir
    hand: "§7 bandwidth: follower pole gm/(2 pi C_E) ~ 25 GHz and gate-switch pole ~ 25 GHz give ~17 GHz; limit = top of the 3-10 GHz band"
  - id: droop
    name: "integrator droop over the 950 ns window (test current, operating code): |departure of the end-of-window output from the ideal integrator's|, either sign"
    unit: "%"
    max: 10
    bench: benches/window.cir
    hand: "§8 droop ~ T/(4 R_o C) = 3.4 % with R_o = 2.4 MOhm, C = 2.9 pF, plus ~C_P/C per swap of the 4-phase outer chopper; limit allows R_o down to 0.8 MOhm"
  - id: dump_time
    name: dump time, output below 1 % of its end-of-window value
    unit: ns
    max: 40
    bench: benches/window.cir
    hand: "§9 dump: bank switches scale with the bit (equal R C per bit), tau = 2 R_TG,0 C_unit ~ 0.5 ns, ~5 ns to 1 % (34 ns with minimum switches); must fit the 50 ns dump slot"
  - id: offset_mean
    name: end-of-window output offset under mismatch MC, |mean|
    unit: mV
    max: 3.0
    bench: benches/offset_mc.cir
    mc: {short: 20, long: 200}
    seed: {short: 1, long: 1}
    hand: "§10 offset: the reference input gives v_1 = 19.8 mV; threshold v_1/2; |mean| + 2.6 sigma < v_1/2 (99 % of dies)"
  - id: offset_sigma
    name: end-of-window output offset under mismatch MC, sigma
    unit: mV
    max: 3.8
    bench: benches/offset_mc.cir
    mc: {short: 20, long: 200}
    seed: {short: 1, long: 1}
    hand: "§10 offset: (v_1/2 - |mean|)/2.6 with the limits above; raw (unchopped) Pelgrom estimate 190 mV"
  - id: i_int
    name: supply current while integrating
    unit: uA
    max: 200
    scale: units
    bench: benches/window.cir
    hand: "§11 currents: 2 N (i_hbt + 2 i_dev) + bias branches + tracking copy + CMFB tail = 167 uA (163 uA at milestone 1); limit set at milestone 1 (+20 %)"
    paper: "287 uW at 1.8 V (= 159 uA), comparison only"
  - id: i_idle
    name: supply current in idle (EN low)
    unit: uA
    max: 50
    bench: benches/window.cir
    hand: "§11 currents: IBIAS + keepers + bias branches = 34 uA (the CMFB tail is off in idle since issue 9; 40 uA at milestone 1); limit set at milestone 1 (+25 % of 40)"
  - id: area
    name: area (schematic estimate until layout exists)
    unit: um^2
    max: 12000
    bench: edtil.circuit.area_estimate
    hand: "§12 area: MIM 4.3e3 um^2 + devices, x2 for routing/guard rings = 9.9e3 um^2; +20 %"
  - id: hbt_vce_max
    name: largest npn13G2 Vce, DC and transients
    unit: V
    max: 1.2
    bench: benches/window.cir
    hand: "§3 breakdown: BVCEO min 1.4 V (kit process spec); 0.2 V margin"
  - id: hbt_vce_min
    name: smallest npn13G2 Vce while integrating (model range, no saturation)
    unit: V
    min: 0.4
    bench: benches/window.cir
    hand: "§3 headroom: npn13G2 model valid from Vce = 0.4 V"
  - id: cmfb_pm
    name: "phase margin of the common-mode feedback loop while integrating: loop gain by double injection at the sense gate with the loop closed, the least angle to -180 deg over its unity-gain crossings; a loop that is conditionally stable or unstable (encirclements of -1, a phase crossing left of -1, or a common-mode step that does not settle) has no figure"
    unit: deg
    min: 45
    bench: benches/cm_loop.cir
    hand: "§14 CMFB loop: dominant pole at the outputs (C_cm = CCOP/CCON + wiring), second pole at pg (load gates over gm of MCG); PM = 90 deg - atan(UGF/p2); 45 deg keeps the step response within one overshoot (~20 %) so that chopper edges and the wake-up settle inside a chopper phase"
    # the reading of T held against the closed-loop common-mode step on the same netlist
    # (benches/cm_step.cir, edtil.loop.cross_check; tests at these corners): the phase margin at
    # the last unity-gain crossing minus the canonical two-pole loop's margin for the step's
    # damping, and that crossing's frequency over the canonical crossover of the step's pole
    # pair, each inside its band. The bands' reason: docs/hand_analysis.md §14, "Cross-check"
    cross_check: {pm_minus_step_deg: [-12, 2], fc_ratio: [0.8, 1.25], corners: [tt, ss_hot]}
  - id: train_margin
    name: "11001 decision margin at the reference input, threshold half the nominal '1' level at the corner"
    unit: "%"
    min: 20
    bench: benches/train.cir
    hand: "§10 decision: v_th = v_1/2 with v_1 the mean '1' of the train at the corner (set by the receiver from its preamble, as in the sensitivity row); margin = min over bits |v_bit - v_th|/v_th: a '0' after a '1' (dump) and every '1' (pattern) must clear v_th by 20 %"
    revised:
      - date: 2026-12-16
        milestone: 1
        was: "threshold fixed for every corner at v_1,hand/2 = beta_hand(tt) E/(4 C) (9.97 mV)"
        now: "threshold v_1,nom/2 at each corner; limit 20 % unchanged"
        reason: "the fixed tt threshold contradicted the conversion_gain row: a detector at that row's lowest allowed gain (220 of 379 uA/V^2, the mu*Cox spread of §5) clears a threshold of half the tt hand level by at most 2 x 0.58 - 1 = 16 %, below this row's 20 % even with an ideal square law, so the row as set could fail a detector that meets every other row. Measured '1' / hand: 0.75 (tt), 0.48 (ss_hot), 0.87 (ff_cold): ss_hot's -4 % was this contradiction (gain 0.65x tt from mobility at 125 C), not a defect of decision. The margin against the tt hand threshold stays reported beside (results.json _train.margin_hand_pct) for comparison."
  - id: sensitivity
    name: "sensitivity: share of mismatch MC samples that decode 11001 at the stated input, 20 pulses per '1' bit x 300 mV peak (fifth-order Gaussian, 6.5 GHz), fixed threshold = half the nominal '1' level at the corner"
    unit: "%"
    min: 99
    # a share of dies, 100 k/n: with 200 dies 198 decode = 99 % passes, 197 fails
    measurable: [0, 100]
    input: {case: train_11001_a300m_n20, npulses: 20, amp_mV: 300, energy_per_bit: 1.5307e-10}
    mc: {short: 30, long: 200}
    seed: {short: 1, long: 1}
    # measured at typical and the two extreme corners (issue 9); the skewed sf/fs corners keep
    # their 200-die offset MC. A 200-die pulse-train MC costs ~1 CPU-hour per corner (schematic)
    corners: {long: [tt, ss_hot, ff_cold]}
    bench: benches/train_mc.cir
    hand: "§13 sensitivity: the stated input gives v_1 = beta E/(2C) = 9.9 mV (hand, tt); one threshold for every die, half the nominal '1' level at the corner; all dies decode while |mean| + 2.6 sigma of the residual offset < v_1,nom/2; per die a '1' window and a '0'-after-'1' window (benches/train_mc.cir, tests/cases/pair_10_a300m_n20), 30 dies (short) / 200 (long), seed 1"
# Constants of the hand model (docs/hand_analysis.md §5) of the milestone-1 hand cell (squarer
# 0.15/0.13 um), from which the limits above were derived; since train_margin's revision they
# give only the comparison figures (the tt hand threshold, v1_hand) printed beside the rows. beta_d: one squarer device, mu*Cox*W/L from
# docs/devices.md at the squarer's bias; k_g, k_s: gate (MIM divider) and source (follower)
# transfer; eta: current division Vds/(Vds + n U_T).
hand_model:
  beta_d: 400.0e-6
  k_g: 0.80
  k_s: 0.80
  eta: 0.74
