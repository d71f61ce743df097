# Layout compiler

`edtil build --units N --bits B` draws the detector from the same device list that writes its
SPICE and CDL netlists (`edtil/circuit.py`), so the three cannot drift apart. The drawing runs in
KLayout (`edtil/layout/draw.py`, started by `edtil/layout/__init__.py`); every device is a PCell
of the kit's library `SG13_dev` (`nmos`, `pmos`, `npn13G2`, `cmim`, `rppd`, `rhigh`) with the
schematic's parameters. No kit macro, standard cell or other cell is copied or instanced. Taps,
wells, straps and all wiring are drawn by edtil.

## Floorplan

* **Clusters and rows.** Devices are grouped by function and each cluster fills rows of its own,
  left to right, in circuit order: the RF path (followers, their sinks, the squarer with its gate
  switches, the level resistors), then replica and current buffers (with the MIM coupling caps),
  loads / CMFB / chopper / dump, the capacitor bank, and bias and logic.
* **Bank.** Unit capacitors are laid in a common-centroid line: each bit's units sit in mirror
  pairs about the middle (the always-on unit and bit 0 share the middle pair), with the pairs of
  different bits interleaved (`edtil.layout.centroid_order`). There are no dummy units yet.
* **Device blocks.** MOS: sources joined by a Metal1 bar under the device, drains by a Metal2
  bar over it, gates by a poly bar contacted left of the device. PMOS blocks carry their own
  NWell island with an n+ tap to VDD. Every row has a p+ tap strip to VSS. npn13G2: collector,
  base and emitter each leave on a column of their own. MIM: top plate through TopVia1 on a
  Metal5 island beside the cap, bottom plate through a Metal5 tab. Long resistors (b = 0) lie on
  their side.
* **Wiring, correct by construction.** Each device terminal rises on a Metal3 column of its own
  to a channel above its row, where each net has a Metal4 track. Tracks are packed left-edge
  style (nets whose spans do not overlap share a track, row-local nets nearest the devices).
  Nets that leave their row, and the ports, run on Metal5 spines in a band across the middle of
  the rows (kept free of MIM plates). Columns of different nets never share an x and tracks of
  different nets never overlap, so no two nets can touch; the kit's DRC and LVS are the judges.
* **RF straps.** The squarer's gate nodes (gate-switch output to triode gate) are not routed
  through the channel: a Metal2 strap under their three devices joins them, so each carries a
  few fF at most (every fF there is a pole with the gate switch's on-resistance).
* **Pins.** Ports end on Metal5 at the top edge (pin shape 67/2 and label 67/25). Every net is
  labelled once on its track, so LVS reports name the nets and symmetric nets are paired by name.

## Checks

* DRC: the kit's `run_drc.py`, full deck, `--no_density` for the unfinished block (density and
  fill rules belong to a finished tile).
* LVS: the kit's `run_lvs.py --run_mode=deep` against `<cell>.cdl`; the verdict is read from the
  log (the script exits 0 on a mismatch). The deck compares W, L, cmim w/l, npn Nx/le/we and
  resistor w/l/b; it does not compare gate fingers, so `edtil.verify.finger_check` counts the
  drawn GatPoly-over-Activ regions of every MOS instance (instances carry their schematic name
  as GDS property 1) against the schematic's `ng`.
* Netlists carry the drawn widths: MOS finger widths are snapped to the kit's 5 nm grid in the
  circuit description itself, and poly resistors are drawn straight (b = 0), because the LVS
  extractor measures a bent resistor's length differently from the PCell's `l`.

## Known limits

* Area: the bus-matrix wiring and one channel per row make the block several times larger than
  the hand estimate; the area row reports the bounding box.
* Post-layout RF: see the datasheet; the squarer's gate nodes and the coupling-cap nodes gp/gn
  are the sensitive ones.
