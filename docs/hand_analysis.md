# Hand analysis of the edtil energy detector (milestone 1)

The limits of `spec/detector.yaml` come from the numbered sections below. Device numbers are
from `docs/devices.md` (measured with the kit models, `edtil devices`); node voltages quoted
"(op)" are from the detector's own bias point in `benches/op.cir` / `benches/window.cir` at tt.
The reference paper is `../shared/references/000_b5d964171e618a25.txt` ("the paper"); its
eq. (4) is i_o = beta (v_i+ - v_i-)^2.

Default detector `ed_u2_b4`: N = 2 squarer units, 4-bit bank, operating code 15 (all bits on).

## 1. Topology as drawn (edtil/circuit.py)

Signal path, bottom to top, all on one current per side:

* **Emitter followers** QP/QN (npn13G2, Nx=1), bases DC-coupled to VIP/VIN, biased by NMOS
  mirror sinks from IBIAS. The sinks are split: an always-on *keeper* (10 uA) and a part gated
  by ID, so the follower emitters and every bias that rides on them stay alive in idle and the
  window starts without a slow wake-up (the flashing idea of `001_287739ab59ddb5dd.txt`).
  Collectors go to VDD through one PMOS diode (MPC) to keep Vce well below BVCEO (§3).
* **Squarer**: per unit four triode sg13_lv_nmos A..D. Sources fixed on the emitters (A, D on
  sn; B, C on sp), drains fixed (A, B -> X; C, D -> Y). The **gates are chopped** by PMOS
  switches: in phase 1 A, B are cross-coupled (X carries +beta v^2, eq. (1)) and C, D
  same-coupled (eq. (2)); in phase 2 the roles swap. The gates are AC-coupled to VIP/VIN by MIM
  caps (C_G) and biased through rhigh resistors at vgb (§4).
* **Common-gate current buffers** (M9/M10 of the paper: MCGP/MCGN) hold the squarer drains
  Vds0 above the sources; **NMOS cascodes** above them; **PMOS cascode loads** on top.
* **Output chopper** (transmission gates) swaps which stack node (P, N) drives which output
  (OP, ON) in step with the squarer's gate chopper, so the signal integrates with one sign and
  every DC error of the X and Y paths (squarer device mismatch, CG, cascodes, loads) alternates
  sign and cancels over the window (§10).
* **Integration capacitor**: floating between OP and ON, one always-on unit plus a binary bank
  (bit k: 2^k cap_cmim units behind transmission gates sized with the bit). **Dump**: a
  transmission gate across OP-ON plus common-mode reset of OP, ON and the CMFB sense node to
  vcm while ID is low.
* **CMFB**: capacitive common-mode sense (two MIM caps OP/ON -> cmx, reset with the outputs),
  one NMOS pair cmx vs vcm; the reference side's PMOS diode is the loads' mirror master.

Idle (ID low): CG gates grounded (squarer carries no current), PMOS cascode gates pulled to VDD,
gated sink parts off; keepers, bias branches and CMFB stay on.

## 2. Supply, input common mode and headroom

Stack at tt (op): emitters VS = vicm - Vbe = 1.00 - 0.72 = 0.28 V; squarer drains X = VS + Vds0
= 0.38 V; CG drains cp = X + i_rep R_cas = 0.51 V; NMOS cascode needs Vdsat ~ 0.17 V (WI,
PSP vdss) -> P_min ~ 0.68 V. PMOS side: loads ~0.2 V (i_branch R_pcas) + cascode 0.17 V ->
P_max ~ VDD - 0.37 V.

* VDD = 1.2 V leaves P_max = 0.83 V < P_min: no room (the prototype found the same).
* VDD = 1.5 V gives P in [0.68, 1.13] V at tt and [0.75, 0.98] V at ss/125 C/1.35 V, enough for
  +-0.1 V per side at the worst corner. Chosen: **VDD = 1.5 V +-10 %**.
* vicm = 1.0 V: the lowest input common mode that keeps the sinks out of triode at ff/-40 C
  (VS = 1.0 - 0.83 = 0.17 V against a sink Vdsat ~0.12 V); a higher vicm costs stack headroom
  1:1 at ss/125 C.
* The output common-mode target vcm is the midpoint of the NMOS and PMOS cascode gate biases
  (rhigh divider vcn-vcm-pcas), i.e. the middle of the output range at every corner: 0.88 V
  (tt), 0.86 V (ss), 0.94 V (ff) (op).
* Thin-oxide limits: static terminal differences of the analog devices stay <= 1.2 V; the
  control inputs swing 0..VDD, so switch gates see up to 1.65 V to bulk at ff/+10 % (the model
  SOA limit is 1.6 V). Recorded as an open point: a 1.2 V logic domain with level shifters.

## 3. Breakdown (npn13G2)

BVCEO = 1.4 V min / 1.6 V typ (kit process spec, SG13G2_os_process_spec.pdf p. 20; quoted in
docs/devices.md). Vce = VDD - Vsg(MPC) - VS:

| corner | VDD | Vsg(MPC) | VS | Vce (hand) | limit |
|---|---|---|---|---|---|
| tt 27 C | 1.50 | 0.52 | 0.28 | 0.70 V | <= 1.2 V |
| ss 125 C | 1.35 | 0.55 | 0.37 | 0.43 V | >= 0.4 V |
| ff -40 C | 1.65 | 0.45 | 0.17 | 1.03 V | <= 1.2 V |

The wake-up edge is the dangerous instant: the emitters drop faster than the collector diode
settles. The keepers (§1) keep each follower at >= 6 uA in idle, which holds the collector
node down; without them the prototype of this cell reached 1.33 V at ff. Limit: Vce_max <= 1.2 V
(0.2 V under BVCEO min), Vce_min >= 0.4 V (the model's valid range, no saturation).

## 4. Squarer bias: triode by construction

q = VS + Vds0 with Vds0 = (i_rep + i_gate)/2 * R_level (two rppd resistors from q to each
emitter): 4 uA x 24 kOhm = 0.10 V. The gate bias vgb = q + Vgs(MG), MG a copy of a squarer
device at i_gate = 4 uA, so the squarer's overdrive is

    Vov = Vgs - Vt = Vds0 + Vov(MG)  >  Vds0

and the devices stay in triode at every corner (Vgs is not tied to Vbe, which would leave
Vov ~0.16 V at ss/125 C). Measured at the op: Vov = 0.26 / 0.23 / 0.30 V, Vds = 0.11 / 0.11 /
0.12 V (tt / ss / ff). Device current I_d = beta_d (Vov Vds - Vds^2/2) = 400u (0.26 x 0.1 -
0.005) = 8.4 uA (hand), 6.4 uA simulated (Vt of the narrow device is higher than the
extrapolated value).

## 5. Conversion gain (eq. (4))

Per unit, with matched devices, the differential drain current is i_o = beta_d v_g v_s terms
summing to beta_d (v_i+ - v_i-)^2 (eqs. (1)-(4) of the paper, Vds fixed). Three factors reduce
it in this circuit:

* k_g: the MIM coupling cap against the gate node (squarer gates + switch junctions): 0.79
  with the 8x8 um cap of milestone 1. The extracted layout adds ~45 fF of wiring on each of
  gp/gn (kpex, 2026-12-16), which took k_g to ~0.65 and the post-layout beta to 211 uA/V^2;
  the cap is now 14x14 um (~300 fF), k_g ~0.85 post-layout (measured beta 275 uA/V^2
  extracted, tt). The spec's hand constant k_g = 0.8 is kept: the limits stay;
* k_s: the follower gain into the squarer sources, gm/(gm + g_sources): 0.80 (AC, tt);
  since the product term is v_g v_s, beta scales with k_g k_s;
* eta: current division between the squarer's drain conductance and the CG input,
  Vds/(Vds + n U_T) = 0.10/(0.10 + 0.035) = 0.74.

    beta = N beta_d k_g k_s eta = 2 x 400 uA/V^2 x 0.79 x 0.80 x 0.74 = 379 uA/V^2   (tt)

beta_d = 400 uA/V^2 is the measured gm/Vds of the 0.15/0.13 um device at its bias
(docs/devices.md, 286 at ss, 507 at ff). Limits 220..620 uA/V^2 cover the mu*Cox spread
(0.71x..1.27x) and +-10 % on k_g, k_s, eta. The prototype of DESIGN_NOTES measured 229 uA/V^2.

The integrator constant (the Verilog-A model's beta/C) follows from §8: the floating capacitor
carries i_o/2, so **v_o = beta/(2C) * integral(v_i^2 dt)** (eq. (5) of the paper is a factor 2
high for this connection).

## 6. Square-law range

All four devices must stay in triode over the signal: the gate swings +-v_i/2 against a source
that follows with k_s, so the instantaneous Vgs - Vt - Vds stays positive while
|v_i|/2 < Vov - Vds = 0.15 V (tt), 0.12 V (ss). Inside that range the residual of a
no-intercept fit i = beta A^2/2 comes from Vds modulation at the drains (the CG input
impedance) and from eta's dependence on the current: < 10 % up to A = 150 mV. A half-width
device breaks the branch balance: a DC term and a linear term appear, and the fit error jumps
(planted fault: 28 % against the 10 % limit).

## 7. Bandwidth

Gate path: the PMOS chopper switch (R_on ~ 3 kOhm) into the gate node (~3 fF): pole ~ 20 GHz.
Source path: the follower's output pole gm/(2 pi C_E), gm = 40 uA / 26 mV = 1.5 mS, C_E
(sink drain, squarer sources, rppd, HBT) ~ 10 fF: ~ 24 GHz. The average product of two
first-order paths falls to 1/sqrt(2) near 0.64 x the common pole: ~ 15 GHz. Limit: the top of
the band, 10 GHz (measured 15.8 / 13.3 / 16.3 GHz; prototype 15.7 / 10.6 / 22).

## 8. Integrator: output resistance and droop

R_o per side (op, tt): PMOS side gm/gds of the cascode (0.32 mS / 5.9 uS = 55) times r_o of the
load (105 kOhm) = 5.8 MOhm; NMOS side gm/gds of the cascode (23) times the CG's r_o boosted by
its source resistance, 46 kOhm x (1 + 0.42 mS x 6.6 kOhm) = 176 kOhm -> 4 MOhm. R_o = 2.4 MOhm.
With the floating capacitor the differential time constant is tau = 2 R_o C; a constant input
current loses

    droop ~ T/(2 tau) = T/(4 R_o C) = 0.95 us / (4 x 2.4 MOhm x 2.93 pF) = 3.4 %

at the operating code (C = 16 units x 183 fF = 2.93 pF). Limit 10 % (R_o down to 0.8 MOhm at
ss/125 C). Lower codes droop more (code 0: ~50 %): the bank trades gain for droop; the
datasheet quotes the operating code.

## 9. Dump time

The dump transmission gate (8/16 um) shorts OP-ON directly (R ~ 75 Ohm); the slowest charge is
the largest bank bit behind its own minimum transmission gates (0.5/1 um, R_TG ~ 2.5 kOhm):
tau = 2 R_TG C_bit ~ 2 x 2.5 kOhm x 1.47 pF = 7 ns; 1 % after 4.6 tau = 34 ns (tt), less with the
parallel paths through the smaller bits. Limit 40 ns (the dump slot is 50 ns). Wider bank
switches halve it but raise the offset (§10), so they stay minimum.

## 10. Offset: budget, cancellation, decision

Raw (unchopped) end-of-window offset, Pelgrom: sigma_Vt = 3.9 mV um / sqrt(0.15 x 0.13 um^2) =
28 mV per squarer device (kit mismatch file); each device's DC current moves by
beta_d Vds sigma_Vt = 400u x 0.1 x 28 mV = 1.1 uA; eight devices give sigma(Delta I) = 3.2 uA,
i.e. Delta I T / (2C) = 0.52 V sigma over the window at C = 2.93 pF. The CG/cascode/load
contributions are smaller (wide, long devices). This is the trap of DESIGN_NOTES (150 mV sigma
there) and it is far larger than the signal.

Scheme chosen (alternatives in issue 9's list): **chopping inside the window** of the squarer
(gate chopper) together with the whole stack (output chopper). With one swap per window the
half-window offset saturates the output and the swap's charge sharing with the stack nodes
(C_P/C ~ 4 % per swap) leaves tens of mV. **Centred chopping** with 8 phases (T/16, 7 x T/8,
T/16) bounds the excursion to sigma ~ 65 mV and makes the charge-sharing losses alternate in
sign. Measured residual (20-sample MC, operating code): sigma 4.0 / 5.1 / 6.2 mV, |mean| < 1 mV.

Decision: the reference input (tests/cases/train_11001_a300m_n40: 300 mV peak, 40 pulses per
'1', E = 3.06e-10 V^2 s) gives v_1 = beta E/(2C) = 379u x 3.06e-10 / 5.86 pF = 19.8 mV. A fixed
threshold v_1/2 decodes 99 % of dies if |mean| + 2.6 sigma < v_1/2:
**offset |mean| <= 3 mV, sigma <= 3.8 mV.** The 8-phase figures above came from decks whose
Monte Carlo loop redrew the same die at every run (see §13); the cancellation scheme of issue 9
(32-phase centred chopping) and the measured residual are in §13.

## 11. Currents

Integrating: each sink carries N (i_hbt + 2 i_dev) + (i_rep + i_gate)/2 = 2 (20 + 13) + 4 =
70 uA (squarer stack, bias injections and the follower all end in the sinks) -> 140 uA; plus
IBIAS 10, pb 2, pcas 2, CMFB tail 6 uA = **160 uA** (240 uW at 1.5 V). Limit 200 uA. The paper's
287 uW (at 1.8 V, 159 uA) is printed beside for comparison only; the prototype drew 222 uA.
Idle: keepers 2 x 10 + IBIAS 10 + pb 2 + pcas 2 + CMFB 6 = **40 uA**. Limit 50 uA.

## 12. Area

Schematic estimate (`edtil.circuit.area_estimate`): MIM 16 x 121 um^2 bank + CMFB, gate and
decoupling caps ~ 2.3e3 um^2 with pitch, MOS and resistors ~ 1.8e3 um^2, x2 for routing and
guard rings = 8.2e3 um^2. Limit 12e3 um^2 until the layout measures it.

## 13. Offset cancellation (issue 9): budget, scheme, sensitivity

**Monte Carlo repaired first.** `benches/offset_mc.cir` set `.option seed` and looped
`tran ... reset`: in ngspice 45 every `reset` re-seeds from `.option seed`, so each deck repeated
ONE die (checked: three runs of one deck gave 0.440228 mV three times). The milestone-1
"20-sample" sigmas (4.0 / 5.1 / 6.2 mV) therefore came from 7 dies (one per deck). The benches
now do `setseed <seed>; reset` once and no `.option seed`: a fixed, reproducible sequence and a
new die at every reset (three runs: 0.44, 6.66, -0.74 mV). `tests/test_detector.py` checks that
every MC sample is a distinct die.

**Budget by device group** (`edtil offset-budget`, `docs/offset_budget.md`): the kit's
instance switch `mm_ok` (subcircuit parameter of sg13_lv_nmos/pmos and npn13G2 in the
`*_mismatch` sections: `agauss(..., (mm_ok != 1 ? 0 : 1))`) is set to 1 on one group's MOS/HBT
instances and 0 on all others; resistors and MIM caps stay in their typical sections. By
analysis (§10) the raw, unchopped offset current is the squarer's (8 devices at 0.15/0.13 um,
sigma(Delta I) ~ 3 uA) with the PMOS loads next and the CG buffers, followers, mirrors and
switches negligible: follower Vbe mismatch cancels in the squarer, the CG and cascodes only
move the squarer drains, mirror/bias mismatch is common to both sides. After chopping every
one of these DC errors alternates sign; what is left is set by how far the output swings
between swaps, i.e. by the raw offset current times the phase length.

**Why the residual scales as it does.** With N centred phases the output excursion inside the
window is a = I_os T / (2 N C) (a triangle between -a and +a). At every swap the stack nodes P,
N (capacitance C_p) are moved from one output to the other and the squarer gates are switched:
each swap leaves an error ~ (C_p/C) a that does not fully alternate in sign. If these errors
added at random the residual would go as sqrt(N) (C_p/C) a ~ 1/sqrt(N); if they cancelled
pairwise, as 1/N^2. Measured: it falls about as 1/N at fixed C (8 -> 16 -> 32 phases below), and
as 1/C^2 at fixed N (milestone 1), i.e. as (C_p/C) x a with a ~ 1/(N C). Measured (cells/sizes.yaml as in the working
tree on 2026-12-16 06:00 UTC, i.e. with the resistor legs b = 0 set by the layout work;
20 distinct dies, seed 1, 2 decks, operating code 15):

| chopper phases per window | tt sigma / mean (mV) | ss_hot | ff_cold |
|---|---|---|---|
| 8 (milestone 1) | 4.25 / +0.50 | 2.74 / +0.41 | 5.96 / +1.12 |
| 16 | 2.37 / +0.33 | 0.99 / +0.15 | 4.29 / +0.50 |
| **32 (chosen)** | **1.38 / -0.14** | **1.36 / -0.20** | **2.52 / +0.34** |

Budget of the chosen design at tt (`docs/offset_budget.md`, 4 dies per group, the first run of
the repaired MC; at ss_hot/ff_cold only the all-groups MC above was run in this issue): loads
0.25 mV, squarer 0.19 mV, chopper switches 0.12 mV, CG buffers 0.06 mV, every other group
<= 0.03 mV. As the analysis said, only the squarer and the loads matter, and only through the
chopped excursion; the chopper's own switch mismatch is third. The per-group sigmas do not add
up to the all-groups figure (0.34 mV rss against 1.38 mV with 20 dies): the residual is not a
sum of independent linear terms, and 4 dies per group are a ranking, not a figure.

**Scheme chosen: 32-phase centred chopping** of the squarer gates and of the whole stack
(the gate chopper SG* and the output chopper TC* that are already drawn at transistor level):
PH toggles at t0 + T_W (2k+1)/64, k = 0..31 (T_W/64 low, 31 x T_W/32 alternating, T_W/64 low),
29.7 ns phases. No new device, port or current: the block's digital input PH toggles 32 times
per window instead of 8 (tests/cases/ph.inc regenerated by `edtil stimuli`; the Verilog-A model
ignores PH, it models the ideal chopped result). Cost: 32 x (gate + chopper switch charge)
per window, a few fF x 1.5 V x 32 MHz-equivalent toggling, < 1 uA; the phase is long against
the 100 ps edges and the ~2 ns settling of the P/N nodes.

Alternatives weighed:

* **Sizing the dominant group (squarer)**: area x4 (0.3/0.26 um) halves sigma_Vt, but the
  squarer's L sets the triode channel's quasi-static limit: f3db fell to 7.7 GHz (tt) and beta
  to 262 uA/V^2 (rf_gain, nominal); 0.6/0.52 um gave 3.2 GHz. The f3db row (>= 10 GHz) rules it out.
* **Lower squarer Vds** (R_level halved, Vds0 ~ 0.05 V): the raw offset current falls with
  Vds, but eta = Vds/(Vds + n U_T) falls too: beta 213 uA/V^2 (< 220 limit) and f3db 9.4 GHz at
  ss_hot. Rejected.
* **Chopping the CG buffers and loads separately**: they already sit inside the chopped path
  (drains X/Y fixed, output chopper swaps P/N), and the budget shows the buffers negligible.
* **CDS against a noise-only window**: a second, empty window per bit doubles the integration
  time (0.5 Mbps) or the integrator; the residual after chopping is not a fixed die offset
  only (it moves with the corner and the input), so a subtraction adds its own sigma x sqrt(2).
* **Trim (bank or current DAC)**: needs a per-die calibration and a stored code (new ports and
  a test step); kept as the fallback if the layout parasitics (C_p) raise the residual.
* **More phases than 32**: the residual keeps falling as ~1/N but each swap costs gain
  (charge sharing of the signal) and the phase (< 30 ns) approaches the dump slot; 32 meets
  the limits at all three corners with margin.

**Sensitivity row** (`spec/detector.yaml` `sensitivity`): the stated input is **20 pulses per
'1' bit x 300 mV peak** (fifth-order Gaussian, 6.5 GHz, E = 1.53e-10 V^2 s per bit;
tests/cases/train_11001_a300m_n20), half the reference energy. Hand: v_1 = beta E/(2C) =
379u x 1.53e-10 / 5.86 pF = 9.9 mV at tt (measured nominal '1': 5.2 mV at tt with the current
sizes, compression at 300 mV peak, §6). One threshold for every die, half the nominal '1' level
at the corner (the receiver's threshold is set once per corner/temperature, not per die);
all dies decode while |mean| + 2.6 sigma < v_1,nom/2 (2.6 mV at tt), i.e. sigma < 1.0 mV of
the '0' window; the 32-phase residual (1.4 / 1.4 / 2.5 mV) is above that, so the stated input
sits at the edge and the row is measured, not assumed (first measurement below). Per die the MC runs a '1' window followed by a '0'
window (tests/cases/pair_10_a300m_n20: the '0' after a '1' is the dump's worst case); every bit
of 11001 starts from a dumped integrator (dump_time row, < 40 ns of the 50 ns slot), so each '1'
bit reads the pair's '1' and each '0' its '0'. This runs 2 windows per die instead of 5
(about 40 % of the cost of the full train). Measured on a loaded 8-core machine, one die still
took ~2 min of CPU, so 30 dies x 3 corners add ~90 CPU-minutes to `make test` (~11 min on 8
free cores), above the ~5 min CI allowance: open point of issue 9. The yield against the hand threshold v_1,hand/2 of the train_margin row is reported
beside it in results.json.

First measurement of the row (pair MC, seed 1, repaired MC, 32 phases, current sizes; fewer dies
than the row asks because of the time available in issue 9 — `edtil check` runs 30 / 200):

| corner | dies | decoded 11001 | nominal '1' (mV) | v_th (mV) | '1' mean / sigma (mV) | '0' mean / sigma (mV) | worst margin | yield at the hand threshold |
|---|---|---|---|---|---|---|---|---|
| tt | 12 | 12 (100 %) | 5.16 | 2.58 | 5.00 / 0.92 | +0.13 / 1.06 | +5 % | 50 % |
| ss_hot | 6 | 5 (83 %) | 3.06 | 1.53 | 1.85 / 1.43 | -0.97 / 1.52 | -158 % | 0 % |
| ff_cold | 6 | 5 (83 %) | 6.81 | 3.41 | 8.39 / 3.29 | +1.96 / 3.11 | -137 % | 83 % |

The row fails at ss_hot and ff_cold (strict known shortfall in tests/test_detector.py); the
limit stays. What is left: the residual at ss_hot/ff_cold must come down by ~2-3x for this
input (trim of the dominant loads/squarer term through the bank or a current DAC, or more
phases with a measured gain cost), and the gain at ss_hot (nominal '1' = 0.31 of the hand
v_1 at this input) must come back: with the resistor legs of cells/sizes.yaml set to b = 0
(the kit's leff = (b+1) l: R_level about R/4) the squarer Vds and eta fell (§4, §5).
