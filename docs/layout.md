# Layout compiler

`edtil build --units N --bits B` draws the detector from the same device list that writes its
SPICE and CDL netlists (`edtil/circuit.py`), so the three cannot drift apart. The plan (leaf
cells, bank pattern, capacitor plates) is made in `edtil/layout/__init__.py`, the drawing runs in
KLayout (`edtil/layout/draw.py`); every device is a PCell of the kit's library `SG13_dev`
(`nmos`, `pmos`, `npn13G2`, `cmim`, `rppd`, `rhigh`) with the schematic's parameters. No kit
macro, standard cell or other cell is copied or instanced. Taps, wells, straps and all wiring are
drawn by edtil.

## Hierarchy: leaf cells and a tiler

`top -> leaf cell -> device cell -> kit PCell`. Every device of `circuit.build(units,
bits).devices` lands in exactly one leaf cell (capacitors in one of two capacitor arrays); a
device of a group the compiler does not know gets a leaf of its own group, placed with the
others, so a device added to `circuit.build` needs no layout change.

| leaf cell | devices | arrangement |
|---|---|---|
| `rfcore` | the whole RF path: QP/QN, their emitter sinks (MSP/MSN, MTP/MTN, MKP/MKN), all squarer devices `SQ<u><t>` with their gate switches `SG<u><t>1/2`, the level resistors RL1/RL2, the gate resistors RGP/RGN, the coupling caps CGP/CGN, the CG buffers MCGP/MCGN, two squarer dummies | see "The RF core" below (`layout.core_plan`, `draw.draw_core`) |
| `squarer<u>` | `SQ<u>A..D` + their gate (or source) switches | only when the circuit's RF path is not of the form the core knows (`core_plan` returns None, e.g. source chopping): the four triode NMOS interdigitated A B C D with a matching dummy NMOS at each end, mirrored (D C B A) in every second unit; the A/B switches left, the C/D switches right |
| `followers` | what is left of groups followers + mirrors (MPC, MSGON/OFF, MTR/MTD; with no core also QP/QN and the sinks) | mirror-symmetric: every P-side device and its N-side twin at the same distance from the axis |
| `buffers`, `loads`, `cmfb`, `chopper`, `dump`, `bankswitch`, `replica`, `bias`, `logic` | one group each | mirror-symmetric P/N twins |
| `res_<name>` | the straight segments of one poly resistor | folded: segments stand side by side at 1.5 um pitch, joined end to end by Metal1 at alternate ends (serpentine); only the chain's ends rise |
| `tap<k>` | - | p+ substrate tap strip (VSS) under each row |
| `caps`, `bank` | MIM capacitors | see below |

Consecutive PMOS of a leaf share one NWell and its n+ tap while the tap stays within 8 um
(rule LU.a allows 20 um). A leaf (other than the core and the resistors) may be cut into parts
that stand in different rows (see "Floorplan"); each part's first PMOS has a tap of its own.

`RES_SEG_MAX` in `edtil/circuit.py` is 10 um (was 30 um), so every poly resistor is a chain
of segments no longer than 10 um that folds into a block as tall as a transistor row. The
simulation netlist and the CDL still come from that one description (the chain keeps the
designed resistance; see `circuit._res`).

## The RF core

One leaf cell holds every device of the RF path, mirror-symmetric about a vertical axis (P half
left, N half mirrored right), with its own wiring on Metal1/Metal2 and short Metal3 verticals;
only its quiet nets (VDD, VSS, PH/PHB or phm/phmb, ngs, IBIAS, VIP/VIN, vc, vbg, the CG drains,
q, vgb) leave it as risers. Bottom to top:

* **Row B**: the followers QP | QN next to the axis, the level resistors RL1 | RL2 beside them
  (folded, their emitter end at the top of the segment nearest the axis, one short Metal3 column
  up to the emitter bus), the CG buffers MCGP | MCGN outside, top aligned under the bus zone. Each
  device is moved outwards (in 0.05 um steps, the same for both halves) until none of its risers
  meets a riser or an internal Metal3 column of the zone above.
* **Bus zone**: four Metal2 buses, 0.2 um wide, 0.6 um pitch, top to bottom X, sn, sp, Y: beyond the
  squarer chain only sp and X run left (sn and Y right), one empty track apart. Every pin lands on
  its bus with one Metal3 vertical (from below: emitters, level resistors, CG sources; from above:
  sinks) or one Metal1 strip (the squarer chain).
* **Squarer chain**: all `4N` squarer devices in one row, per unit A D C B, mirrored (B C D A) in
  every second unit (common centroid for even N), at 1.02 um gate pitch; neighbouring devices share
  their source/drain diffusion (the PCells abut, a strip of Activ joins their contact pads), so the
  row is one diffusion X sn Y sp X sp Y sn X ...; a dummy NMOS (all terminals VSS, own diffusion 0.23
  um away) at each end. Each gate is contacted just above its device.
* **Switch chain**: the `8N` PMOS gate switches in one diffusion right above, kit PCells (ng=1)
  overlapped by one finger pitch (0.51 um), so each squarer's two switches share their source (the
  gate node g) and neighbouring pairs share a drain (gp or gn alternate along the chain). Each g is
  one straight minimum-width Metal1 strip from the switches' source down to the squarer's gate
  contact (1.4 um drawn). The phase-1 gates join a poly bar above, the phase-2 gates one below
  (contacted at the chain's ends); n+ NWell ties at both ends.
* **gp/gn buses** (Metal2) right above the switch chain; the drains rise to them in Metal1.
* **Beside the chains**: the emitter sinks next to the chain (upside down, drain at the bottom over
  the emitter bus), the gate resistor beyond them (its gp/gn end at the top, one Metal3 column down
  onto its bus, at least 0.7 um long). The gp/gn buses cross the sinks where these have no Metal2
  (the drawing moves the buses up until they are 0.32 um clear of every sink's Metal2).
  Measured alternatives on ed_u2_b4 (`rf_wire_um`): gate resistor next to the chain and sinks beyond
  it: sp 39 um, gp 24, X 28, core 57 um wide; the level resistor beside the chain (the previous
  core): sp 37, gp 53, X 26, 62 um wide; this arrangement: sp 33, gp 35, X 33, 52 um wide. The
  emitter nodes cost the most bandwidth per fF (see "RF nets"), so sp/sn decide.
* **Coupling caps** over everything (MIM over active is allowed): CGP left, CGN right of the axis,
  3.4 um apart; the top plate (gp/gn, TopMetal1) drops through TopVia1 onto a Metal5 island
  between the caps and a stack straight onto its bus; the bottom plate (VIP/VIN) drops (Via4,
  Metal4 pad, Via3) onto its follower's base riser, through a Metal5 strap where the riser is not
  under the plate.

Nets inside the core are labelled on their bus (Metal2) or strip (Metal1) so that LVS and kpex
name them. The drawing checks itself: it stops with an error when a riser would cross an internal
Metal3 column or another net's riser; same-net columns closer than the Metal3 spacing are joined.

No substrate tie sits at the squarer dummies: with a p+ tie connected to the dummy by Metal1 the
kit's LVS deck extracted no device there at all (seen, not explained); the row's tap strip at the
bottom of the core is 12 um away.

## Floorplan

* **Rows.** Leaf cells fill rows left to right; the RF leaves (the RF core, what is left of the
  followers, the buffers) first, at the bottom; the others first-fit by height. A transistor leaf
  is a list of device cells (`draw.leaf_blocks`; a PMOS also drawn without its own NWell tap, for
  when it shares its neighbour's) that the floorplan cuts into parts at device boundaries where
  the rows need it: at the row width, and when a row can be emptied into the free ends of the
  others (`draw.eliminate_rows`: each of its parts goes whole into a free end no lower than it, or
  is cut into pieces of at least 3 um that do). Resistor chains are cut at the row width only. The
  RF core stands at the right end of the bottom row; its capacitors are a keep-out for the other
  capacitors, which stand beside it (over the spine band) where they fit and above it otherwise;
  the bank hangs from the top above it. The Metal3 columns inside the core are kept free of spines.
* **Capacitors over the transistors.** The MIM capacitors (bottom plate Metal5, top plate
  TopMetal1) lie over the transistor rows, which use Metal1-Metal4 only; the kit's DRC accepts
  MIM over active devices.
  * The bank hangs from the top of the block: its unit capacitors in a 2-D common-centroid array
    (each bit's units in pairs placed point-symmetrically about the array's centre; the
    always-on unit and bit 0 share the pair nearest the centre) inside a ring of dummy units.
    The dummies' plates are shorted (TopVia1 on a Metal5 tab on the array's outer side, left or
    right; the top and the bottom row of dummies share one bottom plate, Metal5 joined across the
    gaps, and one short at their left corner unit, so nothing sticks out above or below the
    array), joined by TopMetal1 straps and tied to VSS; the CDL lists them (`C DUMMY<k> VSS VSS`), as it lists
    the squarer's dummy NMOS (all terminals on VSS): the kit's LVS deck keeps such devices.
  * The other capacitors (hold cap, CMFB caps, output caps, any new ones; the gate coupling caps
    are in the RF core) stand on the bottom of the block in rows, widest first in a row. Which of
    them stand beside the RF core's capacitors and which above them is chosen among all subsets
    by the lowest estimated top (`misc_rows`): on ed_u2_b4 CVB and CCM1 beside the core's caps,
    CCOP, CCON, CVCM and CCM2 in one row above them.
  * Plates: a port or VSS goes to the bottom plate, so the sensitive node (gp/gn, cmx) is the
    top plate, away from the wiring below (`layout.cap_plates`; the kit's cap_cmim model is
    symmetric, 55 mOhm in series with PLUS; the CDL is written in the drawn orientation).
  * Escape wiring: each run of adjacent same-net capacitors brings its top plate down through
    TopVia1 onto a Metal5 island, and its bottom plate out on a Metal5 tab; both wires run left
    in the gap below the row to their net's spine, the run nearest the left highest, so no wire
    crosses another or a tab. Wires are 0.7 um apart below a top-plate wire (its island) and 0.45
    um below a bottom-plate wire (the next run's island lies to the right of where that wire
    ends). A wire drops to its spine through Via4 - Metal4 pad - Via3 where no Metal4 track is
    in the way.
* **Wiring, correct by construction.**
  * Metal3, vertical: one riser per device terminal up or down to its net's track (at least
    0.8 um long, for the Metal3 minimum area); one spine
    per net that leaves its row (and per port and capacitor net) at an x that no riser of the
    rows it crosses uses. Capacitor nets' spines run leftmost in a band at the left edge (no
    devices under it, capacitors over it), so that few tracks pass their drop points; other
    spines take a free column near their terminals, else the band.
  * Metal4, horizontal: one track per net of a row (0.5 um pitch, left-edge packed), laid over
    the row's own devices from 0.6 um above its bottom: the transistors and resistors use
    Metal1-Metal3 only, so a row is as tall as its devices (or its tracks, where they need more);
    the next row's tap strip takes 0.4 um of the devices' 1.0 um top margin. Only the RF core,
    which has Metal4 of its own (the coupling caps' drops), keeps its tracks in a channel above
    it. (Before, every row had its channel above it: ed_u2_b4's rows were 158 um tall, now 107.)
  * The block width is chosen among a few candidates (and, where the spines need it, a wider
    spine band) by finishing each one (tracks, row heights, both capacitor arrays with their
    escape wires) and keeping the smallest bounding box. The block is as tall as the lowest height
    at which the capacitor arrays fit (searched down in steps of 1 um to 0.05 um: the escape
    wires step around the rows' Metal4 tracks).
* **Clock wires** (`edtil.circuit.net_classes`). The nets that toggle inside an integration
  window (PH/PHB, PHO/PHOB, phx/phm/phmb, ID/IDB) are *clocks*; supplies and the controls that hold
  still during a window (bank code, EN) are *quiet*; every other net is a signal or bias net.
  * A clock's Metal3 spine stands at least `CLK_SEP` = 1.5 um from a signal net's spine (others
    keep the 0.5 um pitch), and no signal track lies within `CLK_TRACKS` = 2 tracks of a clock
    track where their spans (plus 1 um) overlap.
  * Complementary clocks (ID/IDB, PH/PHB, PHO/PHOB, phm/phmb) run side by side: adjacent
    spines over the union of their rows (a stub where one has no terminal, ending 0.6 um under
    the top edge where the other ends in its pin) and adjacent tracks over the union span, so
    that what one edge couples into a neighbour the other edge takes back.
  * Why: a clock wire beside one half of a differential pair injects C x VDD at each edge into
    that half only. Where a chopper swaps the node between two edges (P/N at the outer chopper,
    the cascode sources at the inner one) the charges add up instead of returning; where it
    does not (the bank, at the dump release) they leave a step. Measured on the extracted
    ed_u2_b4 (kpex 2.5D CC, nominal devices, zero input, end of the 950 ns window):

    | layout | extracted coupling (largest asymmetries) | offset tt / ss_hot / ff_cold (mV) |
    |---|---|---|
    | before (spines packed at 0.5 um pitch whatever their nets) | PHO-P 3.42 fF (N 0.18): PHO's spine 26.8 um and its track 17 um beside P's; IDB-ON 3.63 (OP 0.29): tracks 43 um side by side; PHB-OP 1.95 (ON 0.13) | +1.72 / +1.25 / +1.91 |
    | clock separation | chopper clocks balanced; ID-c3n 3.41 (c3p 0.12), IDB-c3n 1.51 (c3p 0.28): ID's port spine and track run under the bank, whose Metal5 bottom plates are all n-side nodes | -0.56 / -0.41 / -0.75 |
    | + complementary pairs (now) | ID-c3n 2.40, IDB-c3n 2.51: they cancel | -0.25 / -0.16 / -0.55 |

    (schematic: +-0.001 mV; mismatch MC sigma 0.65 / 0.10 / 0.95 mV). Deleting the largest
    asymmetric clock couplings from the first netlist took its offset from 1.72 to 0.02 mV, so
    the clock couplings were the whole cause. Alternating the bank's plate orientation in a
    checkerboard (so that nothing under the bank sees only one side) was tried: 12,366 um^2 for
    ed_u2_b4 (the same-net runs of unit caps split, and so their escape wires multiply) against
    11,534 with the pairs; not kept.
* **Pins.** Ports end their Metal3 spines at the top edge (pin 30/2, label 30/25). Every net is
  labelled once on its track (50/25), so LVS reports name the nets.

## Checks

* DRC: the kit's `run_drc.py`, full deck, `--no_density` for the unfinished block (density and
  fill rules belong to a finished tile). No rule is waived.
* LVS: the kit's `run_lvs.py --run_mode=deep` against `<cell>.cdl`; the verdict is read from the
  log (the script exits 0 on a mismatch). The deck compares W, L, cmim w/l, npn Nx/le/we and
  resistor w/l/b; it does not compare gate fingers, so `edtil.verify.finger_check` counts the
  drawn GatPoly-over-Activ regions of every MOS instance (instances carry their schematic name
  as GDS property 1, found at any depth of the hierarchy) against the schematic's `ng`.
* Netlists carry the drawn widths: MOS finger widths are snapped to the kit's 5 nm grid in the
  circuit description itself, and poly resistors are drawn straight (b = 0), because the LVS
  extractor measures a bent resistor's length differently from the PCell's `l`.

## Results (measured on the final code)

All 20 sizes built and checked with `edtil family --jobs 6` on the final code (clock routing rules
included), 16 Dec 18:00 UTC: 20/20 DRC-clean (kit deck, density off) and LVS match (deep, with
the finger check) in 657 s on 6 cores. "Before": the compiler of the 16 Dec afternoon, before its
changes that day (area only). Wire: `rf_wire_um` of sp / gp / X.

| size | area (um^2) | bbox (um) | DRC violations | LVS (deep) + fingers | build+DRC+LVS (s) | area before (um^2) | wire sp / gp / X (um) |
|---|---|---|---|---|---|---|---|
| ed_u1_b2 | 8,698 | 74.9 x 116.1 | 0 | match | 159 | 10,928 | 29.9 / 27.2 / 34.0 |
| ed_u1_b3 | 9,448 | 80.2 x 117.9 | 0 | match | 158 | 11,277 | 29.9 / 27.2 / 34.0 |
| ed_u1_b4 | 11,596 | 80.2 x 144.7 | 0 | match | 173 | 12,551 | 29.9 / 27.2 / 34.0 |
| ed_u1_b5 | 17,418 | 141.3 x 123.3 | 0 | match | 165 | 19,620 | 29.9 / 27.2 / 34.0 |
| ed_u1_b6 | 25,803 | 130.6 x 197.7 | 0 | match | 176 | 26,808 | 29.9 / 27.2 / 34.0 |
| ed_u2_b2 | 8,469 | 71.3 x 118.7 | 0 | match | 162 | 11,910 | 33.1 / 34.5 / 33.1 |
| ed_u2_b3 | 9,378 | 80.2 x 117.0 | 0 | match | 171 | 12,390 | 33.1 / 34.5 / 33.1 |
| ed_u2_b4 | 11,534 | 80.2 x 143.9 | 0 | match | 184 | 12,751 | 33.1 / 34.5 / 33.1 |
| ed_u2_b5 | 17,672 | 141.3 x 125.1 | 0 | match | 177 | 19,419 | 33.1 / 34.5 / 33.1 |
| ed_u2_b6 | 25,676 | 141.3 x 181.7 | 0 | match | 184 | 26,769 | 33.1 / 34.5 / 33.1 |
| ed_u3_b2 | 9,239 | 80.6 x 114.6 | 0 | match | 164 | 18,977 | 42.2 / 49.0 / 40.8 |
| ed_u3_b3 | 9,711 | 83.0 x 117.0 | 0 | match | 168 | 13,435 | 42.2 / 49.0 / 40.8 |
| ed_u3_b4 | 12,130 | 83.4 x 145.4 | 0 | match | 173 | 13,399 | 42.2 / 49.0 / 40.8 |
| ed_u3_b5 | 17,914 | 130.6 x 137.2 | 0 | match | 170 | 19,597 | 42.2 / 49.0 / 40.8 |
| ed_u3_b6 | 25,452 | 130.6 x 195.0 | 0 | match | 182 | 26,459 | 42.2 / 49.0 / 40.8 |
| ed_u4_b2 | 9,495 | 83.7 x 113.4 | 0 | match | 160 | 15,257 | 46.2 / 50.0 / 43.0 |
| ed_u4_b3 | 9,827 | 88.1 x 111.5 | 0 | match | 164 | 14,517 | 46.2 / 50.0 / 43.0 |
| ed_u4_b4 | 12,269 | 86.5 x 141.8 | 0 | match | 171 | 14,490 | 46.2 / 50.0 / 43.0 |
| ed_u4_b5 | 17,458 | 130.6 x 133.7 | 0 | match | 152 | 19,921 | 46.2 / 50.0 / 43.0 |
| ed_u4_b6 | 25,088 | 130.6 x 192.2 | 0 | match | 155 | 26,654 | 46.2 / 50.0 / 43.0 |

`tests/test_layout.py` (ed_u1_b2, ed_u2_b4, ed_u4_b6: build, kit DRC with two cores, LVS,
finger check, area; for ed_u2_b4 also area <= 11,800 um^2, sp/sn wire <= 36 um, gate nodes <= 2 um).

## RF nets of ed_u2_b4

Wiring capacitance kpex extracts (2.5D, CC mode: the sum of all the net's extracted capacitors,
to ground and to other nets; in brackets, of it to VSS/substrate), in fF. "Before": the previous
compiler (generic rows, 16 Dec morning circuit); "core 14:00": the RF core on the circuit of 16 Dec
~14:00 (nested chopper, CCOP/CCON); "core, today's circuit" and "now": the circuit of the 16 Dec
afternoon (CMFB caps CCOP/CCON 22 x 22 um, CVCM, CCM1/2 8 x 8 um, tracking sinks MTP/MTN, inner
chopper switches) drawn by the compiler before and after the changes of that afternoon (sinks
beside the chain, level resistors in row B, tracks over the rows, see above). `rf_wire_um` of
layout.json (drawn wire length, um) in the last two columns.

| net | before | core 14:00 | core, today's circuit | now | target | wire um, core today | wire um, now |
|---|---|---|---|---|---|---|---|
| sp | 23.60 (7.76) | 5.35 (2.37) | 6.11 (2.98) | 5.97 (2.78) | < 8 | 37.4 | 33.1 |
| sn | 24.05 (10.60) | 5.43 (2.24) | 6.15 (2.83) | 6.06 (2.63) | < 8 | 36.4 | 33.4 |
| gp | 43.64 (11.25) | 9.03 (4.00) | 10.19 (4.79) | 8.46 (3.25) | < 15 | 52.7 | 34.5 |
| gn | 50.23 (14.87) | 8.67 (4.06) | 9.29 (4.43) | 8.18 (3.57) | < 15 | 49.4 | 33.7 |
| X | 14.83 (7.14) | 4.96 (1.78) | 4.90 (1.79) | 5.58 (2.04) | < 10 | 25.5 | 33.1 |
| Y | 18.57 (6.04) | 4.61 (2.01) | 4.56 (1.97) | 5.14 (2.32) | < 10 | 24.7 | 32.2 |
| g1a..g2d | 3.8 .. 6.1 | 0.40 .. 0.41 (0.10 .. 0.15) | 0.40 .. 0.41 (0.10 .. 0.15) | 0.40 .. 0.41 (0.10 .. 0.15) | < 1.5 | 1.4 | 1.4 |

Nets outside the core, same runs ("core, today's circuit" -> "now"): dx 22.25 -> 17.57, dy 18.22
-> 25.78, cp 25.97 -> 18.35, cn 25.57 -> 10.16, P 27.59 -> 20.84, N 24.95 -> 21.50 fF (their
tracks now lie over the rows instead of in channels above them; no attempt was made to shorten
them).

Post-layout conversion (`characterise.rf_gain`, kpex netlist, short form; the afternoon rows with 3 ngspice runs at a time):

| | tt: beta (uA/V^2) | tt: f3db (GHz) | ss_hot: beta | ss_hot: f3db |
|---|---|---|---|---|
| previous compiler, morning circuit | 274.1 | 4.08 | - | - |
| schematic, morning circuit | 412.6 | 15.16 | - | - |
| RF core, circuit of ~12:50 | 393.9 | 11.08 | - | - |
| RF core, circuit of ~14:00 (final code) | 391.5 | 10.02 | 244.6 | 4.82 |
| schematic, circuit of ~14:00 | 415.4 | 15.03 | 294.2 | 11.92 |
| compiler before the afternoon's changes, afternoon circuit | 419.2 | 10.79 | 221.7 | 3.91 |
| final code, afternoon circuit | 424.2 | 11.02 | 230.1 | 4.28 |
| schematic, afternoon circuit | 446.8 | 15.39 | 282.5 | 10.75 |

Sensitivity (tt, circuit of ~12:50, RF core layout with sp/sn 6.3 fF, f3db 10.85 GHz; extracted
capacitors of the named nets deleted from the kpex netlist): all deleted 16.03 GHz; sp/sn 13.31;
the eight g nodes 11.67; sp/sn and g 15.47; X/Y 11.16; gp/gn 11.10; sp/sn halved and g x0.7:
12.45 GHz. The gate nodes are that sensitive because their own capacitance is small (a 0.15/0.13
gate and one shared switch source).

## Known limits

* **Bandwidth.** The post-layout f3db of ed_u2_b4 on the afternoon circuit is 11.0 GHz at tt and
  4.3 GHz at ss_hot (schematic 15.4 / 10.8; the compiler before the afternoon's changes 10.8 /
  3.9): the 12.5 GHz (tt) / 10 GHz (ss_hot) goal is not met. On the circuit of ~14:00 it was 10.0
  GHz at tt and 4.8 GHz at ss_hot (schematic 15.0 / 11.9). The large ss_hot loss comes with the
  circuit's nodes outside the core: the CG drains dx/dy (18-26 fF of wiring now), the inner
  chopper's cp/cn (10-18 fF), P/N (21-22 fF), lcp/lcn, lp/ln, all routed by the generic rows
  (buffers, chopper, loads leaves), and the core's own nets all meet their targets. Which of the
  outside nodes costs the bandwidth has not been measured; they are the next lever (e.g. the CG
  buffers' drains to the chopper in a second RF leaf). Within the core, the remaining levers are small: sp/sn would
  have to halve and the g nodes lose a third for +1.6 GHz at tt (sensitivity above).
* **Area.** ed_u2_b4 draws 11,454 um^2 (80.2 x 142.9 um) on the circuit of the 16 Dec afternoon
  (the compiler before that afternoon's changes: 12,751 um^2, 80.2 x 159.1, and 3 DRC violations,
  see below). The block is now as tall as its capacitors, not its rows: the rows end at 107 um,
  the bank hangs 90 um from the top and the other capacitors need 52 um under it (CCOP/CCON, 22 x
  22 um each, side by side above the RF core's capacitors). Its width is the bank's (6 x 6 units
  with the dummy ring). A further cut would have to come from the capacitors (e.g. fewer escape
  wires in the bank, or CCOP/CCON beside the RF core's caps, which needs the core's caps further
  right than its axis allows).
* **DRC fixed on the way.** The previous compiler put the gp/gn buses 0.165 um from the gate
  resistors' top via pads (M2.b) and, on the N side, so close that no Metal3 joined pad and bus
  (M3.c1). The gate resistor now stands beside the sinks and its end is raised until its Metal3
  column to the bus is at least 0.7 um long.
* The spine band at the left edge carries the capacitor nets' spines.
* The bank's bottom plates lie over the transistor rows' Metal4 tracks and Metal3 spines (clock
  and control nets among them); no shield is drawn between them and their coupling to the
  integrating nodes has not been looked at separately.
* Rows are single-height. The Metal4 tracks lie over the rows' devices, so a track of a clock or
  control net may pass right over the Metal1/Metal2 of a device of another net (before, only the
  risers and spines did); in the RF core they stay in a channel above it.
* Guard rings: every row has a p+ tap strip and every PMOS group an n+ tap; there is no closed
  guard ring around the followers or the squarer. The squarer dummies have no tie of their own
  (see "The RF core").
* With an odd number of units the squarer chain is not common centroid (A D C B | B C D A | A D C B).
