# Hand analysis of the edtil energy detector (milestone 1)

The limits of `spec/detector.yaml` come from the numbered sections below. Device numbers are
from `docs/devices.md` (measured with the kit models, `edtil devices`); node voltages quoted
"(op)" are from the detector's own bias point in `benches/op.cir` / `benches/window.cir` at tt.
The reference paper is "A CMOS Energy-Detector for Impulse-Radio UWB Noncoherent Receivers" ("the paper"); its
§III-A, eq. (4) is i_o = beta (v_i+ - v_i-)^2.

Default detector `ed_u2_b4`: N = 2 squarer units, 4-bit bank, operating code 15 (all bits on).

**Which sizes.** §1-§14 derive the limits and were worked for the hand sizing of milestone 1
(squarer 0.15/0.13 um, i_dev 6.5 uA, i_hbt 20 uA, CG 8 um, loads 8/0.5 um, unit cap 11 x 11 um);
their "measured" figures are of that sizing. Since 16 Dec the ten leaf-cell parameters of
`cells/sizes.yaml` come from the Optuna study `ed_u2_b4_s12`, trial 25 (`docs/sizing.md`: squarer
0.21 um, gate switch 2 um, i_dev 4.5 uA, i_hbt 27 uA, CG 13 um, cascode 7 um, loads 6.5/0.5 um,
load cascodes 11.5 um, unit cap 9.6 um), and every NMOS mirror narrower than 0.8 um is drawn as
series segments (§15). The limits do not depend on the sizing; the figures of the current sizes
are those of `edtil check` / `edtil signoff` (README, the datasheet).

## 1. Topology as drawn (edtil/circuit.py)

Signal path, bottom to top, all on one current per side:

* **Emitter followers** QP/QN (npn13G2, Nx=1), bases DC-coupled to VIP/VIN, biased by NMOS
  mirror sinks. Each sink has three parts: an always-on *keeper* (10 uA) so the follower
  emitters and every bias that rides on them stay alive in idle (the flashing idea of
  `001_287739ab59ddb5dd.txt`); a part gated by EN (from IBIAS); and a part that *tracks the
  squarer's DC current* (mirrored from a 1/8 copy of a load on pg, §11, §13), so the follower
  keeps its current when the squarer draws more (ff, cold). Collectors go to VDD through one
  PMOS diode (MPC) to keep Vce well below BVCEO (§3).
* **Squarer**: per unit four triode sg13_lv_nmos A..D. Sources fixed on the emitters (A, D on
  sn; B, C on sp), drains fixed (A, B -> X; C, D -> Y). The **gates are chopped** by PMOS
  switches driven by phm = PH xor PHO: with phm low A, B are cross-coupled (X carries +beta v^2,
  eq. (1)) and C, D same-coupled (eq. (2)); with phm high the roles swap. The gates are
  AC-coupled to VIP/VIN by MIM caps (C_G) and biased through rhigh resistors at vgb (§4).
* **Common-gate current buffers** (M9/M10 of the paper: MCGP/MCGN) hold the squarer drains
  Vds0 above the sources; **NMOS cascodes** above them; **PMOS cascode loads** on top.
* **Nested chopping** (§13): an *inner* chopper (PH, 32 phases per window) swaps the CG drains
  dx/dy between the NMOS cascodes' sources cp/cn and the loads' drains lp/ln between the PMOS
  cascodes' sources lcp/lcn: low-impedance nodes, so its swaps share no charge with the outputs.
  An *outer* chopper (PHO, 4 phases per window, transmission gates) swaps the cascode drains P/N
  between the outputs OP/ON and chops what the inner one cannot: the cascodes' own mismatch and
  the inner switches' errors. With the squarer modulated by PH xor PHO the signal reaches the
  outputs with one sign in every phase, while every DC error of the stack alternates and cancels
  over the window.
* **Integration capacitor**: floating between OP and ON, one always-on unit plus a binary bank
  (bit k: 2^k cap_cmim units behind transmission gates 2^k times the bit-0 switch). **Dump**: a
  transmission gate across OP-ON while ID is low. The stack stays on through the dumps.
* **CMFB** (§14): capacitive common-mode sense (two 8x8 um MIM caps OP/ON -> cmx), one NMOS
  pair cmx vs vcm on a tail of 1 x IBIAS that is on only while EN is high; the reference side's
  PMOS diode MCG is the loads' mirror master and carries 40 % of the tail at the nominal load
  current (range 0 .. 2.5 x), the sense side's diode is a copy of it; CCOP/CCON (MIM, outputs to
  VSS) set the loop's dominant pole; vcm (rhigh divider between the cascode gate biases) is
  decoupled by CVCM.
* **Control**: EN enables the stack (idle when low), ID integrates (high) or dumps (low), PH and
  PHO are the two chopper phases, B<k> the bank code. Idle (EN low): CG gates grounded (squarer
  carries no current), the loads' gate line pg pulled to VDD, gated sink parts off, the outputs
  and cmx reset to vcm; keepers and bias branches stay on, the CMFB tail and the tracking sinks
  are off.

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
the band, 10 GHz (measured 15.6 / 13.2 / 15.8 GHz at tt / ss_hot / ff_cold; prototype 15.7 / 10.6 /
22). ss_hot is the tight corner (the tracking sinks' drains add ~5 fF on the emitters). The bench averages i_o only after 4 ns of RF: the rectified current's
DC shift settles through the CG drains and cascode nodes in ~4 ns at ss_hot, and a 1 ns start
read the 10 GHz point 10 % (schematic) to 34 % (extracted) low.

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

Chopping adds a second loss: at every swap of the outer chopper (PHO, §13) the cascode drain
nodes P/N (C_P ~ 0.1 pF with the chopper switches) are moved from one output to the other and
share their charge with C: a fraction ~C_P/C of the integrated signal per swap. With the
32-phase chopper placed at the outputs (first scheme of issue 9) that was 32 x ~0.3 % ~ 10 %
of droop on top of R_o (measured 10.7 / 14.2 / 11.9 % at tt / ss_hot / ff_cold); the nested
scheme swaps at the outputs only 4 times per window (the 32 inner swaps sit at low-impedance
nodes that hold no signal charge). Measured now (window bench, test current, code 15):
**3.6 / 6.8 / 4.4 %** (tt / ss_hot / ff_cold).

## 9. Dump time

The dump transmission gate (8/16 um) shorts OP-ON directly (R ~ 75 Ohm). Each bank bit k sits
behind its own transmission gates, 2^k times the bit-0 gate (1/2 um, R_TG ~ 1.3 kOhm at tt):
every bit has the same time constant tau = 2 R_TG C_unit ~ 2 x 1.3 kOhm x 0.19 pF = 0.5 ns,
and the dump settles with the dump gate's R and the lumped C: 1 % in ~5 ns. Limit 40 ns (the
dump slot is 50 ns). The scaled switches were chosen for the offset, not the speed: with
minimum switches the chopped offset current I_os flowing through the largest bit's 2.5 kOhm
gate left an IR drop at the read instant of ~I_os R_TG that chopping does not remove (0.5 mV
per 20 % mis-sized squarer device, measured); with equal R C per bit it falls to I_os R_0 C_0 / C
(0.04 mV, measured). Measured dump time: **4.8 / 6.5 / 2.8 ns**.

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

**Decision threshold: revised at milestone 1** (spec `train_margin`, `revised`). The row first
fixed one threshold for every corner, v_1,hand/2 at tt (9.97 mV at the reference input). §5's
own gain range contradicts that: mu*Cox spans 0.71x..1.27x over the corners and the
conversion_gain row admits 220..620 uA/V^2 (0.58x..1.64x of 379). A detector at the lowest
admitted gain, with an ideal square law, reads '1' = 0.58 v_1,hand and clears v_1,hand/2 by at
most 2 x 0.58 - 1 = 16 %, below the row's 20 %. So the row as written could fail a detector
that meets every other row. Measured '1' / hand at the reference input: 0.75 (tt), 0.48 (ss_hot),
0.87 (ff_cold). At ss_hot (gain 0.65x tt: mobility at 125 C, §5) the margin read -4 %: the
contradiction, not a decision defect. A receiver sets its threshold from its preamble at its own
temperature and process (the paper's receiver, Fig. 1, has a VGA ahead of the detector for
the same reason). The threshold is therefore half the nominal '1' of the train at the corner,
the definition the sensitivity row (§13) already uses. The limit stays at 20 %. What the row
now guards is the decision itself: a '0' after a '1' (the dump) and every '1' of the pattern
must clear the threshold by 20 %. The margin against the fixed tt hand threshold stays reported
beside it (results.json `_train.margin_hand_pct`, datasheet "Decision").
Monte Carlo loop redrew the same die at every run (see §13); the cancellation scheme of issue 9
(nested chopping) and the measured residual are in §13.

## 11. Currents

Integrating: each sink carries N (i_hbt + 2 i_dev) + (i_rep + i_gate)/2 = 2 (20 + 13) + 4 =
70 uA (squarer stack, bias injections and the follower all end in the sinks) -> 140 uA at the
nominal squarer current. Half of the squarer's share of each sink (sink_track = 0.5, 13 uA)
follows the loads' current through a 1/8 copy on pg (3.3 uA, §13): the squarer's DC current is
set by voltages and moves 0.6x .. 1.6x against IBIAS over the corners, so the sinks grow at
ff_cold (followers keep >= 21 uA on every sampled die) and shrink at ss_hot. Plus IBIAS 10, pb
2, pcas 2, CMFB tail 10 uA (on only while EN is high) = **167 uA** (hand, tt; 250 uW at 1.5 V).
Measured 178.8 / 173.4 / 193.2 uA (tt / ss_hot / ff_cold): at tt the squarer draws ~10 %
above i_dev and the tracking part follows it. Limit 200 uA. The paper's 287 uW (at 1.8 V,
159 uA) is printed beside for comparison only; the prototype drew 222 uA.
Idle (EN low): keepers 2 x 10 + IBIAS 10 + pb 2 + pcas 2 = **34 uA** (the CMFB tail and the
tracking copy are off with the stack). Measured 33.7 / 33.7 / 34.7 uA. Limit 50 uA.

## 12. Area

Schematic estimate (`edtil.circuit.area_estimate`): drawn device areas with their pitch, x2
for routing and guard rings: 11.8e3 um^2 for ed_u2_b4 after issue 9 (MIM: 16 bank units, CMFB
output caps 2 x 22x22 um, coupling caps 2 x 14x14 um, hold, vcm and sense caps). Limit
12e3 um^2 (set at milestone 1 from 9.9e3 + 20 %); the layout's bounding box is what the
sign-off holds against it (docs/layout.md: the compiler puts the MIM caps over the transistor
rows).

Other sizes: the area limit holds as written, 12e3 um^2, for every size (it is not scaled,
and a limit is not moved). What the estimate asks per size: a fixed part, a part per squarer
unit and a part per unit capacitor of the bank (each bank bit k holds 2^k units with switches
scaled alike), fitted by least squares to `area_estimate(circuit.build(units, bits))` of all
20 sizes (numpy lstsq on [1, units, 2^bits], cells/sizes.yaml as committed, run 17 Dec 2026;
largest residual 13 um^2):

    A(units, bits) = 6190 + 411 units + 247 2^bits  um^2   (x2 routing included; 10964 at ed_u2_b4)

so with the drawn MIM density the estimate exceeds 12e3 um^2 at 5 and 6 bits for every
number of units (14.5e3-15.7e3 at 5 bits, 22.4e3-23.6e3 at 6 bits; 10.6e3-11.8e3 at 4 bits).
Those sizes' area rows, and any other size whose drawn layout exceeds 12e3 um^2, stay in the
unmet list with their measured layout areas until a denser bank, or three recorded attempts,
settle them.

## 13. Offset cancellation (issue 9): budget, scheme, sensitivity

**Monte Carlo repaired first.** `benches/offset_mc.cir` once set `.option seed` and looped
`tran ... reset`: in ngspice 45 every `reset` re-seeds from `.option seed`, so each deck repeated
ONE die (three runs of one deck gave 0.440228 mV three times). The benches now do
`setseed <seed>; reset` once and no `.option seed`: a fixed, reproducible sequence and a new die
at every reset. Each deck carries 2 dies (the spec's `conditions.mc_dies_per_deck`; deck k seeds with
seed x 1000 + k), so a seed gives the same dies on any machine; `tests/test_detector.py`
checks that every MC sample is a distinct die. (The dies are drawn in netlist order: any
change of the device list redraws them.)

**Raw offset, by analysis** (§10): the squarer's eight 0.15/0.13 um devices give
sigma(Delta I) ~ 3 uA of DC current imbalance, i.e. ~0.5 V at the end of an unchopped window;
loads next; CG buffers, followers, mirrors and switches small (follower Vbe mismatch cancels in
the squarer, the CG and cascodes only move the squarer drains, mirror mismatch is common to
both sides). Chopping turns every DC error into an alternating one; what is left is set by
how much of each phase's error does *not* return in the next phase.

**What limited the residual, found one by one** (deterministic experiments: one squarer device
planted 20 % wide, zero input, window bench; then the MC):

1. *Wake-up transient.* The stack was enabled by ID and its start-up settled inside the first
   half-phase, which no later phase cancels. A separate enable EN now wakes the stack at the
   burst start; the first dump covers the wake-up (the loads' gate line pg is pulled to VDD in
   idle and recovers in < 20 ns at ss_hot, where releasing the cascode gate took ~100 ns).
2. *IR drop at the read instant.* The chopped offset current flows through the bank switches;
   at the read instant it leaves I_os R_TG across the largest bit's minimum switch, independent
   of the number of phases (0.5 mV per planted 20 %). Bank switches 2^k x the bit-0 gate: 0.04 mV
   (§9).
3. *Common-mode ringing.* The CMFB loop had -1 deg of phase margin: +-150 mV of CM ringing after
   every chopper edge, converted to differential by the mismatched halves. Redesigned (§14):
   PM >= 51 deg at five corners (read then by the loop-break formula that §14.1 retires; the
   closed-loop reading of the present sizes is in §14.1).
4. *Charge sharing of the output chopper.* With 32 swaps at the outputs every swap shares the
   P/N node charge with C: the residual fell as 1/N but droop rose to 10-14 % (§8).

**Scheme chosen: nested chopping** (drawn at transistor level inside the block; two control
inputs PH and PHO, pins in every view):

* the squarer gates are modulated by phm = PH xor PHO (the gate chopper: 2 PMOS switches per
  squarer device, a transmission-gate XOR and two inverters);
* an *inner* chopper on PH (32 centred phases per window, 29.7 ns each; T_W/64 low,
  31 x T_W/32 alternating, T_W/64 low) swaps the CG drains between the NMOS cascodes' sources
  (NMOS switches 2/0.13 um for N = 2) and the loads' drains between the PMOS cascodes' sources
  (PMOS switches 8/0.13 um): low-impedance nodes that hold no signal charge, so 32 swaps cost no
  droop, and the squarer, CG and load errors are cancelled at 32 phases;
* an *outer* chopper on PHO (4 centred phases, transmission gates) swaps the cascode drains P/N
  between OP and ON: it cancels what the inner one cannot reach, the cascodes' own mismatch and
  the inner switches' errors, which are small, so 4 phases suffice and cost ~4 x C_P/C of droop.

With phm = PH xor PHO the signal reaches the outputs with one sign in every phase, while every
DC error of the stack alternates. Cost: 28 switches and 9 logic devices (~100 um^2), no
static current; the switching charge is < 1 uA at 32 MHz-equivalent toggling.

Alternatives weighed (measured where marked):

* *32-phase output chopping only* (first scheme): sigma 0.19 / 0.40 / 0.35 mV but droop 9.7 / 11
  / 22 % (tt / ss_hot / ff_cold, measured): the droop row fails.
* *Inner (low-Z) chopping only*: the cascodes' mismatch is not chopped: sigma 4-10 mV (measured).
* *Sizing the dominant group (squarer)*: area x4 (0.3/0.26 um) halves sigma_Vt but the squarer's
  L sets the triode channel's quasi-static limit: f3db fell to 7.7 GHz (tt) and beta to
  262 uA/V^2 (measured); the f3db row (>= 10 GHz) rules it out.
* *Lower squarer Vds*: the raw offset current falls with Vds, but eta falls too: beta 213
  uA/V^2 and f3db 9.4 GHz at ss_hot (measured). Rejected.
* *CDS against a noise-only window*: doubles the integration time (0.5 Mbps) or the integrator,
  and the residual is not a fixed die offset only (it moves with corner and input).
* *Trim through the bank or a current DAC*: needs a per-die calibration, a stored code and a
  test step; kept as the fallback for the extracted view.
* *Resetting the output common mode at every dump* (to stop it walking, §14): tried; the CM step
  at every release turned into several mV of differential error on mismatched dies. Rejected.

**Offset under MC after the scheme** (`edtil check`, 20 dies per corner, seed 1, code 15, zero
input, read at the end of the first window after wake-up): |mean| 0.09 / 0.02 / 0.10 mV,
**sigma 0.65 / 0.10 / 0.95 mV** (tt / ss_hot / ff_cold), against the limit of 3.8 mV and
1.4 / 1.4 / 2.5 mV with the first scheme. The budget by device group is in
`docs/offset_budget.md` (`edtil offset-budget`, 10 dies per group and corner, the kit's
per-instance switch `mm_ok`: 1 on one group's MOS/HBT instances, 0 on all others; resistors and
MIM caps typical): the squarer's residual is 97 / 86 / 99 % of the variance (0.38 / 0.12 /
0.67 mV), CG buffers and gate switches next (<= 0.06 mV), the loads, once first, now 0.01-0.03
mV (chopped at a low-impedance node by the inner chopper). What is left of the squarer is the
part of its offset current that flows during the chopper edges and the 4 outer swaps.

**Gain under mismatch: two failures that the offset MC does not see.** With the offset small,
the '1' level itself spread at ff_cold ('1' sigma 1.6-2.2 mV on a mean of 6.1 mV, a few dies at
1 mV). Two causes, found with the same group switch applied to the '1' window:

* *CMFB out of range.* The squarer's DC current is set by voltages (Vov, Vds) and moves 0.6x
  (ss_hot) .. 1.6x (ff_cold) against IBIAS; the loads follow IBIAS through the CMFB, whose
  balanced pair already sat 80 % steered at nominal ff_cold. On some dies it saturated and the
  output common mode fell to 0.45 V, the CG and cascodes entered triode and the '1' was lost.
  Now the loads' master takes 40 % of the tail at nominal load current (range 0 .. 2.5x) and
  the sense caps are 4x larger (§14).
* *Followers starved.* The sinks were fixed: the followers got what the squarer left, 16 uA of
  40 at ff_cold nominal and ~5 uA on dies whose bias branches (group `bias`: '1' sigma 1.54 mV
  alone) raised the squarer's current. Half of the squarer's share of each sink now tracks the
  loads' current (§11): follower current 44 / 53 / 29 uA (tt / ss_hot / ff_cold, nominal),
  >= 21 uA on the sampled bias-group dies; '1' sigma at ff_cold 0.80 mV.

**Pulses on a chopper edge.** A pulse that arrives during a PH edge (within ~0.3 ns) is
lost or reversed: the squarer gates are swapped under it (measured at tt, 300 mV: a step of
+0.382 mV per pulse, 0.001 and -0.272 mV for the two pulses of the 20-pulse grid that fell
0.16 ns from an edge; the '1' was 13 % low, and the Verilog-A model, calibrated on that grid,
missed the 40-pulse train by 16 %). Pulses 1.8 ns from an edge lose nothing. The receiver
therefore toggles its chopper between pulses (it knows the pulse repetition once
synchronised): the stimuli move any pulse within 1.5 ns of a PH/PHO edge to 1.5 ns from it
(`stimuli.T_GUARD`), and the '1' level is then linear in the pulse count (57.3 uV per
1e-12 V^2 s at 100 mV for 10, 20 and 40 pulses).

**Sensitivity row** (`spec/detector.yaml` `sensitivity`): the stated input is **20 pulses per
'1' bit x 300 mV peak** (fifth-order Gaussian, 6.5 GHz, E = 1.53e-10 V^2 s per bit;
tests/cases/train_11001_a300m_n20), half the reference energy. Hand: v_1 = beta E/(2C) =
379u x 1.53e-10 / 5.86 pF = 9.9 mV at tt (the squarer compresses at 300 mV peak, §6: measured
nominal '1' 7.5 mV). One threshold for every die, half the nominal '1' level at the corner (a
receiver sets its threshold once per corner/temperature, not per die); all dies decode while
|mean| + 2.6 sigma of the residual < v_1,nom/2. Per die the MC runs a '1' window and a '0'
window after it (tests/cases/pair_10_a300m_n20: the dump's worst case); every bit of 11001
starts from a dumped integrator (dump_time row), so each '1' bit reads the pair's '1' and each
'0' its '0' (2 windows per die instead of 5).

Measured (`edtil check`, short form: 30 dies per corner, seed 1, 2026-12-16 15:50 UTC, pulses
kept 1.5 ns off the chopper edges):

| corner | decoded 11001 | nominal '1' (mV) | v_th (mV) | '1' mean / sigma (mV) | '0' mean / sigma (mV) | worst margin | yield at the hand threshold |
|---|---|---|---|---|---|---|---|
| tt | 30 / 30 (100 %) | 7.52 | 3.76 | 7.37 / 0.40 | -0.02 / 0.49 | +73 % | 100 % |
| ss_hot | 30 / 30 (100 %) | 4.80 | 2.40 | 4.73 / 0.16 | -0.01 / 0.11 | +86 % | 7 % |
| ff_cold | 30 / 30 (100 %) | 8.65 | 4.32 | 8.69 / 0.79 | -0.01 / 0.82 | +55 % | 100 % |

The row passes at the three corners of the short form. 30 dies show a yield >= 99 % only
loosely (one failing die in 30 would read 96.7 %); `make signoff` runs the long form (200 dies).
At ss_hot 2 of 30 dies decode against the *hand* threshold (v_1,hand/2 = 5.0 mV at this input): the
gain there is 0.77x the hand value and the squarer compresses; this is the train_margin
shortfall (§10, known, the limit stays).

## 14. Common-mode feedback loop

The outputs are high-impedance nodes (R_o ~ 2.4 MOhm per side) loaded by the floating bank and
by CCOP/CCON (22x22 um MIM, ~0.73 pF each, to VSS). The loop, cut at the sense pair's gate:

    T(s) = k_s (gm_p/2)(1/gm_MCG) gm_L R_cm / ((1 + s R_cm C_cm)(1 + s C_pg/gm_MCG))

* k_s = 2 C_s/(2 C_s + C_cmx): the sense caps C_s (8x8 um, ~100 fF) against the parasitics of
  the floating node cmx (pair gate, reset switch): ~0.8. With 4x4 um caps it was ~0.5 and the
  output CM error was twice the pair's steering voltage (measured +0.14 V at tt);
* dominant pole at the outputs: C_cm = C_CMO + the bank's share + wiring, R_cm = R_o/2;
* second pole at pg: the load gates (2 x 16/0.5 um + tracking copy) over gm of the master MCG
  at 4 uA: it sets the PM. The loads were 16/1 um (was -1 deg PM); 8/0.5 um per unit moves the
  pole up 4x.

Design: UGF ~ 28 MHz at tt, well above the chopper rate (32 MHz-equivalent edges settle in a
29.7 ns phase when the loop settles in ~3/(2 pi UGF) ~ 17 ns) and PM >= 45 deg (step response
within ~20 % overshoot). Pair 2/0.5 um on 1 x IBIAS (gated with the stack).

Range: the loads' master MCG carries 40 % of the tail at the nominal load current, so the
loads span 0 .. 2.5x their nominal current, against 0.6x (ss_hot) .. 1.6x (ff_cold) needed by
the squarer stack plus ~+-25 % on mismatched dies. A tail of 2 x IBIAS with a 4/0.5 um pair
cost 10 uA more while integrating (i_int at ff_cold 205 uA > 200 with the tracking sinks); the
row limit is 45 deg (`cmfb_pm`).

The two-pole expression above leaves out a third path, the loop through the CMFB reference
(14.3). It matters for the reading of the margin (14.1) and, from three units up, for the margin
itself.

### 14.1 Reading the margin (issue 27)

*Before issue 27.* The bench cut the loop at the sense gate (a 1 H / 1 F pair: DC closed, AC
open) and `characterise.cm_loop` read PM = 180 deg - |phase(UGF) - phase(10 kHz)| from the
unwrapped phase. This assumes that the phase only lags from its low-frequency value. With the
outer loop cut, the loop through the reference (14.3) is left closed and, on 3- and 4-unit
sizes, regenerative beyond unity: the cut network has a right-half-plane pole pair near
0.5 MHz, its phase rises by 180 deg there, the formula read +218 deg at crossover as lag and
reported -25 to -47 deg on sizes whose closed loop settles (`docs/family.md` of 17 Dec). On
ed_u2_b4 the 10 kHz reference already lagged (by 9.4 deg in issue 27's decks), which the formula
returned as margin: 65.6 deg
reported against 56.7 deg read below.

*Now* (`benches/cm_loop.cir`, `edtil/loop.py`). The loop stays closed. The loop gain T is
measured by double injection at the sense gate: a 0 V source in series between the sensed net
cmx and the gate (moved to cmy) and a 0 A source into cmx; two AC runs, one per probe, give
1/(1 + T) = v(cmy)|run1 + i(cmx -> cmy)|run2 (Middlebrook's voltage and current injection in
Tian's form; the derivation and its tests on circuits whose loop gain is known in closed form
are in `edtil/loop.py` and `tests/test_loop.py`). The sweep runs 1 Hz .. 100 GHz at 200 points
per decade (spec `conditions.cm_loop`). From T:

* at every unity-gain crossing the margin 180 - |arg T| (arg wrapped to +-180 deg); the figure
  is the least of them;
* at every crossing of the negative real axis |T|: the gain margin from the largest |T| < 1,
  a lower gain margin from the smallest |T| > 1 (a crossing left of -1);
* the encirclements of -1, counted from the unwrapped phase of 1 + T over the Nyquist contour
  (counter-clockwise positive); a sweep that does not start real, does not end with |T| < 0.01,
  or turns by more than 90 deg between samples is undecided (no figure, a listed miss).

T alone does not say how many right-half-plane poles its reference network holds, so the
closed-loop common-mode step on the same netlist (`benches/cm_step.cir`: 2 uA into each output
while integrating, 10 us) says whether the closed loop settles. The verdict: *unstable* (a
clockwise encirclement, or a step that does not settle), *conditionally stable* (the step
settles and T crosses the negative real axis left of -1, with as many counter-clockwise
encirclements as the reference network has right-half-plane poles), or *stable* (no crossing
left of -1, no encirclement). Only a stable loop has a figure; the others are printed as their
word with the margin at the crossover and the lower gain margin beside it, and fail the row.

Measured, schematic (`python -m edtil.inner --outer-only --corner <c> ed_u2_b4 ed_u4_b6` at each
corner, 2026-12-18 02:51 UTC, inputs digest `c57b4fd61361d504`; the same reading as
`characterise.cm_loop`):

| size | corner | verdict | margin at crossover (deg) | crossover (MHz) | gain margin (dB) | step overshoot (%) | zeta | ringing (MHz) |
|---|---|---|---|---|---|---|---|---|
| ed_u2_b4 | tt | stable | 56.72 | 21.86 | 21.77 | 8.0 | 0.661 | 21.3 |
| ed_u2_b4 | ss_hot | stable | 61.40 | 14.04 | 23.75 | 2.4 | 0.680 | 14.7 |
| ed_u2_b4 | ff_cold | stable | 55.36 | 29.85 | 21.10 | 13.2 | 0.649 | 31.5 |
| ed_u2_b4 | sf | stable | 56.59 | 21.62 | 21.88 | 8.3 | 0.657 | 21.1 |
| ed_u2_b4 | fs | stable | 56.92 | 22.16 | 21.71 | 7.8 | 0.666 | 21.6 |
| ed_u4_b6 | tt | conditionally stable (|T| = 824 at -180 deg, 0.58 MHz; 2 ccw) | 38.2 | 23.8 | - | 50.1 | 0.417 | 25.0 |
| ed_u4_b6 | ss_hot | stable | 39.47 | 16.34 | 19.45 | 39.7 | 0.420 | 16.9 |
| ed_u4_b6 | ff_cold | conditionally stable (|T| = 25 at 2.59 MHz; 2 ccw) | 39.5 | 31.7 | - | 56.8 | 0.412 | 34.5 |
| ed_u4_b6 | sf | conditionally stable (|T| = 553 at 0.63 MHz; 2 ccw) | 38.3 | 23.6 | - | 50.6 | 0.416 | 24.8 |
| ed_u4_b6 | fs | conditionally stable (|T| = 763 at 0.60 MHz; 2 ccw) | 38.3 | 24.1 | - | 49.6 | 0.419 | 25.4 |

Against issue 27's independent decks (tt): ed_u2_b4 56.7 deg / 21.8 dB / 7.6 % overshoot, here
56.72 deg / 21.77 dB / 8.0 %; ed_u4_b6 38.2 deg / 17.9 dB (the gain margin at the phase crossing
right of -1; this reading gives 17.92 dB there) / 50 %, here 38.2 deg / 50.1 %. ed_u4_b6 is
conditionally stable at tt, sf, fs and ff_cold: its row has no figure and fails; its margin at
crossover (38 - 40 deg) is below the 45 deg limit in any case. The sign-off and the family table
carry the reading per view and corner (`docs/signoff/`, `docs/family.md`).

The family on its extracted views at tt (`edtil family --signoff`, 2026-12-18 02:53-04:25 UTC,
digest `c57b4fd61361d504`, `docs/family.md`): the 1-unit sizes stable, 72.8-77.1 deg, their step
without ringing; the 2-unit sizes stable, 54.3 (ed_u2_b2) to 61.0 deg (ed_u2_b6), ed_u2_b4
58.7 deg; ed_u3_b6 stable, 49.2 deg; ed_u3_b2 .. ed_u3_b5 and every 4-unit size conditionally
stable (two counter-clockwise encirclements, T crossing -180 deg left of -1 at 0.5-3 MHz with
|T| = 8-371, i.e. lower gain margins of 18-51 dB; margins at the crossover 37.4-47.9 deg). The
nine conditionally stable sizes fail the row and are declared in `docs/shortfalls.yaml` with their
figures. On the schematic the 3-unit sizes read stable but below 45 deg (`python -m edtil.inner
--outer-only ed_u3_b3 ed_u3_b4`, tt, 2026-12-18 04:27 UTC, same digest: 42.7 and 43.4 deg, T_in
of ed_u3_b4 -0.80 in 14.3); extracted, the inner loop passes -1 on them. That the layout's
capacitance on pcas, vcn and the outputs does it is the likely reading, not measured here (the
inner-loop bench runs on the schematic only).

### 14.2 Cross-check: the reading against the common-mode step

A closed loop whose step is dominated by one complex pole pair (damping zeta, natural frequency
w_n) behaves as the canonical two-pole loop T = w_n^2/(s (s + 2 zeta w_n)), whose margin and
crossover are

    PM_c(zeta) = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)),
    w_c = w_n sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2).

The step is fitted from its first peak on by the matrix-pencil method (a sum of damped
exponentials, `loop.step_response`); the dominant pair gives zeta and w_n. The cross-check
(`loop.cross_check`, spec `cmfb_pm.cross_check`) holds the margin at the last unity-gain crossing
to PM - PM_c(zeta) in [-12, +2] deg and that crossing's frequency to f/f_c in [0.8, 1.25], at tt
and ss_hot. Why these bands:

* *Sign.* The real loop is the canonical one times extra poles and a low-frequency doublet
  (the closed inner loop of 14.3 and the output resistance): each adds phase lag at the
  crossover and barely moves the closed-loop pair, so the measured margin lies *below* PM_c.
  Only a phase lead below the crossover (a left-half-plane zero the loop does not have) could
  put it above. The upper bound +2 deg is a tolerance for the pencil fit's error in zeta
  (0.02 in zeta is 1.8 deg of PM_c at zeta 0.4 and 1.1 deg at 0.7; the fit's error was not
  measured separately); the old formula's reading lands above it (below).
* *Size of the lag.* PM - PM_c in the table of 14.1: -2.7 (ed_u2_b4 ss_hot) to -6.9 deg
  (ed_u2_b4 ff_cold) on the schematic (ed_u4_b6: -4.7 to -6.5). The band [-12, +2] and
  [0.8, 1.25] was set from these, before the family ran on the extracted views (below).
* *Crossover.* The measured crossover over the canonical one: 1.02 (ed_u4_b6) to 1.14
  (ed_u2_b4) on the schematic; [0.8, 1.25] rejects a crossover off by a factor of 2 or 2 pi, or
  read at another crossing.
* A step without ringing (no complex pair: the 1-unit sizes) only bounds the margin from below
  (>= PM_c(1) - 12 = 64.4 deg); the cross-check's tests require ringing.

*Where the relation is loose: the extracted family.* The family's CMFB section (`docs/family.md`,
`edtil family --signoff`, extracted views at tt, 2026-12-18 02:53-04:25 UTC, digest
`c57b4fd61361d504`) gives PM - PM_c from -6.1 (ed_u4_b2) to -13.3 deg (ed_u4_b6) and crossover
ratios 0.99-1.27 on the sizes whose step rings. Five of the 20 fall outside the band and are
printed OUTSIDE there: ed_u2_b2 (-12.6 deg) and ed_u4_b6 (-13.3 deg) below it, ed_u2_b5 and
ed_u2_b6 (crossover ratio 1.25 and 1.27) and ed_u1_b6 (2.58: its fitted pair, zeta 0.98 at
1.2 MHz, is a slow mode, not the crossover's pair). Reading: where the step is well damped
(zeta >= 0.72 on the extracted 2-unit sizes) its ringing is weak against the tails of the real
poles, the pencil's pair is poorly separated from them and zeta and w_n are less certain, so the
relation says little there (not quantified here); the extracted ed_u4_b6 sits just past the
lower bound. None of these is a
reading that errs upward, which is what the old formula did and what the upper bound catches.
The band is not widened here after the fact: the gate in CI runs on the schematic of ed_u2_b4
and ed_u4_b6, where it holds (PM - PM_c -2.7 to -6.4 deg at tt and ss_hot, crossover ratio
1.02-1.14), and the five extracted misfits stay printed in
the family table; a wider or zeta-dependent band, argued from a model of the real loop rather
than from these figures, is open work.

Its failing cases: `tests/test_loop.py` plants each band's edges on both sides; the old formula,
planted as a patch on a copy of the source tree (`tests/planted/old_pm_reading.py`, run by
`tests/test_cmfb_loop.py`), reads ed_u2_b4 66.5 deg (tt) and 69.4 deg (ss_hot) and ed_u4_b6
-38.3 deg (tt), all outside (`pytest tests/test_cmfb_loop.py`, 2026-12-18 04:25 UTC, digest
`c57b4fd61361d504`; `make test` runs it and prints the figures in its fault table).
The product's reading of the same runs agrees (PM - PM_c = -6.3 / -2.7 deg on ed_u2_b4, -6.4 /
-5.4 deg on ed_u4_b6). The pairs of the issue read the same way: ed_u2_b4 56.7 deg with 8.0 %
overshoot here (7.6 % in the issue), zeta 0.661, PM_c 63.0 deg; ed_u4_b6 38.2 deg with 50 %,
zeta 0.417, PM_c 44.6 deg. (The overshoot is the peak of v_cm over its settled change after a
current step into an integrating node, not the unit-step overshoot of the canonical closed loop,
so it is not turned into zeta by the textbook formula; the pencil reads zeta from the ringing.)

### 14.3 The inner loop through vcm

*Path.* The CMFB compares the sensed common mode with vcm, the tap of the rhigh divider RVM1 /
RVM2 between vcn (the NMOS cascode gate line) and pcas (the PMOS cascode gate line), decoupled
by CVCM (11 x 11 um MIM, ~0.18 pF). Both lines are high-impedance bias nodes (pcas: R_pcas from
the MLR diode, held by the MBPC sink; vcn: R_cas from vbr). The cascodes' gate-drain
capacitances join them to the cascode drains P/N, i.e. to the outputs through the outer
chopper: MLCP/MLCN (PMOS, 11.5 um x N units, gate pcas) and MCCP/MCCN (NMOS, 7 um x N, gate
vcn). An output common-mode swing v_ocm therefore injects a current s C_gd v_ocm into each line;
the divider carries half of each to vcm; vcm drives the reference transistor MCR, whose drain
current moves pg, the loads' gate line, and the loads move the outputs. Sign: v_ocm up -> pcas,
vcn, vcm up -> MCR takes more of the tail -> pg down -> the PMOS loads push more -> v_ocm up:
regenerative.

*Measured* (`benches/cm_inner.cir`: the sense gate held at its DC by 1 MH / 10 F, so the outer
loop carries no AC; double injection at MCR's gate; `python -m edtil.inner ed_u1_b4 ed_u2_b4
ed_u3_b4 ed_u4_b4 ed_u2_b2 ed_u2_b6 ed_u4_b6`, tt, 2026-12-18 02:50 UTC, digest `c57b4fd61361d504`).
T_in's most negative real part (positive feedback of that size), and at that frequency the
couplings of v_ocm onto vcm, pcas and vcn and the forward gain v_ocm/v_ref:

| size | min Re T_in | at (MHz) | encirclements | vcm/v_ocm | pcas/v_ocm | vcn/v_ocm | v_ocm/v_ref | angle vcm/v_ocm |
|---|---|---|---|---|---|---|---|---|
| ed_u1_b4 | -0.097 | 0.50 | 0 | 0.0036 | 0.0049 | 0.0025 | 26.6 | +87 deg |
| ed_u2_b4 | -0.399 | 0.43 | 0 | 0.0070 | 0.0085 | 0.0055 | 57.0 | +85 deg |
| ed_u3_b4 | -0.800 | 0.47 | 0 | 0.0115 | 0.0138 | 0.0093 | 69.5 | +84 deg |
| ed_u4_b4 | -1.243 | 0.50 | -2 | 0.0164 | 0.0195 | 0.0133 | 76.0 | +82 deg |
| ed_u2_b2 | -0.433 | 0.44 | 0 | 0.0072 | 0.0087 | 0.0057 | 60.2 | +85 deg |
| ed_u2_b6 | -0.308 | 0.40 | 0 | 0.0064 | 0.0078 | 0.0050 | 48.0 | +86 deg |
| ed_u4_b6 | -1.022 | 0.46 | -2 | 0.0149 | 0.0177 | 0.0121 | 68.6 | +83 deg |

The couplings lead v_ocm by 82-87 deg: a capacitive current into a resistive node, as the path
says; vcm/v_ocm is the mean of pcas/v_ocm and vcn/v_ocm (the divider), and the loop gain is
their product with the forward gain (0.0070 x 57.0 = 0.40). Where T_in passes -1 (ed_u4_b4,
ed_u4_b6) it encircles -1 twice clockwise: with the outer loop cut, the network has a
right-half-plane pole pair, which is what the old reading tripped on and what makes the closed
outer loop conditionally stable.

*Why it grows with the units.* From 2 to 4 units (same bank) the coupling grows x2.3 (the
cascode widths, and with them C_gd, scale with N; the bias lines' resistances do not) and the
forward gain x1.3 (the loads' gm doubles, but so does the output's common-mode conductance,
which carries the doubled current; from 1 to 2 units, where the output's capacitance dominates
its admittance at 0.4 MHz, the forward gain still doubles): x3.1 in all (-0.40 -> -1.24). A
larger bank adds output capacitance and lowers the forward gain: ed_u2_b4 -> ed_u4_b6 is x2.1
coupling x 1.2 forward = x2.56 (-0.40 -> -1.02), the doubling that issue 27 reports. The
2-unit sizes keep T_in within -0.31 .. -0.43: harmless for stability, but the closed inner
loop is a doublet near 0.4 MHz that costs the outer loop's margin several degrees (below).

*What would make it harmless* (what-ifs on the schematic: a capacitor or bypass added inside
the block for the analysis only; `python -m edtil.inner --outer --extra '<elements>' ed_u2_b4
ed_u4_b6`, tt, same date and digest; the outer loop read by `characterise.cm_loop`):

| added | ed_u2_b4 min Re T_in | ed_u2_b4 outer loop | ed_u4_b6 min Re T_in | ed_u4_b6 outer loop |
|---|---|---|---|---|
| none | -0.40 at 0.43 MHz | stable, 56.7 deg | -1.02 at 0.46 MHz | conditionally stable, 38.2 deg |
| 10 pF vcm to VSS | -0.29 at 60 kHz | stable, 63.8 deg | -0.70 at 69 kHz | stable, 43.5 deg |
| 10 pF pcas to VSS | -0.31 at 74 kHz | stable, 65.1 deg | -0.75 at 89 kHz | stable, 45.4 deg |
| 10 pF vcn to VSS | -0.34 at 0.10 MHz | stable, 56.7 deg | -0.84 at 0.13 MHz | stable, 37.1 deg |
| 10 pF across RPC and across RCN | -0.32 at 78 kHz | stable, 62.2 deg | -0.78 at 91 kHz | stable, 39.6 deg |
| CVCM x2 (0.18 pF more on vcm) | - | - | -1.01 at 0.35 MHz | undecided (the resonance turns 1 + T by 101 deg between samples) |
| CVCM x2.3 (0.24 pF more) | - | - | -1.01 at 0.32 MHz | stable, 41.7 deg |
| CVCM x3 (0.36 pF more) | - | - | -1.005 at 0.29 MHz | stable, 42.2 deg |

Read: decoupling a line lowers its coupling above the line's new corner but moves the peak
down in frequency, where the forward gain is higher (the output's integrator): a 10 pF
capacitor (~6,700 um^2 of MIM, more than half the 12,000 um^2 area limit) only takes the 4-unit
loop from -1.02 to -0.70. Decoupling vcm or pcas helps the outer margin mainly by taking the
doublet away from the crossover (+7.1 and +8.4 deg on ed_u2_b4, to 43.5 and 45.4 deg on
ed_u4_b6); decoupling vcn alone does nothing for it. Scaling CVCM with the cascode width (x N/2
and beyond) leaves T_in at -1.01: CVCM is small against what the divider sees, so it moves the
peak (0.46 -> 0.29 MHz) without lowering it. With T_in within 1 % of -1 the side of the axis on
which the pair sits is decided by the details of the network: the outer loop's reference
(the sense transmission removed) holds it just inside the left half-plane for CVCM x2.3 and x3
(T's phase falls through the resonance instead of rising: stable, 41.7 and 42.2 deg, still below
45), while the inner bench (sense gate at AC ground) counts it just outside; at x2 the resonance
is too sharp for the sweep (an undecided reading, which the product reports as such). Such a
design would sit on that edge at some corner; it is no remedy.
What would remove it (hand reasoning; none of (a)-(c) simulated here): cut the path, not
filter it. (a) Take vcm from a divider between copies of
vcn and pcas that no cascode gate loads (a second replica branch, ~2 uA and one rhigh pair):
the coupling into vcm then falls to what MCR's own gate capacitance carries; (b) drive pcas and
vcn from low-impedance sources (a source follower per line, ~1-2 uA each), which shrinks the
injected voltage by the ratio of the follower's 1/gm to today's line resistance; (c) failing
both, size the CMFB for the 4-unit loop (MCG's pole, the output capacitors) with the doublet in
the budget. No design change is made in issue 27: the nine extracted 3- and 4-unit sizes that are
conditionally stable stay in the unmet list with their figures (`docs/shortfalls.yaml`); the
2-unit sizes and ed_u3_b6 pass the 45 deg limit after extraction (14.1).

## 15. Bias branches: a mirror too small to match (found by the 200-die sign-off MC)

The long-form sign-off (200 dies per corner, seed 1) failed the sensitivity row at ff_cold:
187 / 200 dies decoded (93.5 %), where the short form's 30 dies had all decoded. On the 13
failing dies the '1' all but vanished (-0.2 .. 1.0 mV against 8.7 nominal) while their '0' and
offset were normal: a gain collapse, not an offset. Operating point of a failing die at 600 ns
(ff_cold): outputs at 0.43 V instead of 0.95 (target vcm ~1.0 V), cmx 0.65 V below vcm (the
CMFB pair fully steered), P/N 0.02 V above the cascode sources (NMOS cascodes and CG in triode):
the NMOS stack drew more than the loads can give at the CMFB's full range (2.5x nominal, §14).
The squarer's gate bias vgb - q = Vgs(MG) read 0.71 V against 0.56 V on passing dies, ~5 sigma
of MG's own Vt, so MG's current i_gate was off too.

The kit's per-instance mismatch switch, replaying one failing die (ff_cold, seed 1023):
mismatch on every group but `bias` decodes (8.41 mV); every group but `replica` still fails;
every device but MB1 decodes (7.96 mV), every device but MB0 decodes (8.40 mV). MB1 is the
mirror that sets the 2 uA branch into pb, and pb sets i_gate (MPG) and i_rep (RPS), i.e. the
squarer's overdrive (§4) and its Vds: W/L = 0.2/0.5 um, 0.1 um^2 of gate, sigma(Vt) ~12 mV on
an overdrive of ~0.18 V, ~13 % of current per sigma.

It was also wrong without mismatch. Mirror ratio 0.2 against the 1.0 um master at L = 0.5 um,
measured (one NMOS slave at 1.0 V drain, 10 uA into the master):

| slave | tt | ss_hot | ff_cold |
|---|---|---|---|
| one device 0.2/0.5 um (was) | 2.57 uA | 2.20 uA | 3.23 uA |
| 2 in series, 0.4/0.5 um each | 2.10 | 1.99 | 2.31 |
| 4 in series, 0.8/0.5 um each (now) | 1.95 | 1.96 | 1.98 |
| design value | 2.00 | 2.00 | 2.00 |

The 0.2 um-wide device's threshold differs from the 1 um master's (narrow-width effect), by an
amount that moves with the corner: at ff_cold the whole pb branch ran 62 % high, which raised
the squarer's current (and so the load current the CMFB must supply) by far more than the
0.6x .. 1.6x of §11 assumed; mismatch then pushed 6.5 % of the dies past the CMFB's range.

Fix (`circuit._mos_stack`, `cells/sizes.yaml` bias_stack: 4): MB1 and MBPC (the same 2 uA
branch for pcas) are drawn as four series segments of 0.8/0.5 um, gates tied: the same W/L,
16 times the gate area (sigma(Vt) / 4), and each segment keeps a 0.5 um device's threshold, so
the stack mirrors the 0.5 um master within 2.5 % at all three corners. No current is added; the
sinks keep their small drains on the emitter nodes (§7). Measured after the fix (nominal):
integrating current 167 / 170 / 164 uA (tt / ss_hot / ff_cold; was 179 / 173 / 193), droop
2.7 / 5.7 / 2.6 %, CMFB phase margin 51.6 / 57.2 / 46.9 deg (the loads carry less at ff_cold,
so the pg pole is lower; margins read by the loop-break formula that §14.1 retires). Sensitivity at ff_cold, 200 dies: **200 / 200** decode, '1' 8.98 +-
0.81 mV (was 8.01 +- 2.07), lowest die 6.83 mV against the 4.66 mV threshold. One of the 100
decks of that MC stalled in the npn13G2 model on a switching edge ("timestep too small") and
was run again with Gear integration (`sim.run_deck`; reported as `decks_rerun_gear`).

Lesson kept for the compiler: a mirror branch is sized for matching, not for current alone;
the smallest mirror of the block (MTD, 0.325/0.5 um, the tracking copy of §11) is the next one
to look at.
