"""Devices and nets of a detector netlist found by connectivity, on the schematic netlist and on
the extracted one alike.

The benches must name a few things inside the block: the npn13G2 self-heating nodes (a
`.nodeset`, without which the VBIC model can fail its operating point), the followers' collector
and emitter nets (Vce rows) and the CMFB sense transistor (the loop is broken at its gate).
The schematic names its instances after the circuit description (`XQQP`, `XMMCS`); kpex names
the extracted ones `X$n` (KIT_NOTES: device names are not kept), so nothing here goes by an
instance name: a device is found by its model and the nets on its terminals, and the nets by
the devices around them.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

from .pdk import EdtilError

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
NPN_MODEL = "npn13G2"
CAP_MODEL = "cap_cmim"


@dataclass(frozen=True)
class Instance:
    name: str             # as written (XMMCS, X$201)
    nodes: tuple          # terminal nets in the model's order (MOS d g s b; npn c b e sub; cap p m)
    model: str

    @property
    def node_path(self) -> str:
        """The instance's name as ngspice writes a node path inside it (lower case)."""
        return self.name.lower()


@dataclass(frozen=True)
class Block:
    name: str
    ports: tuple
    instances: tuple
    span: tuple           # (start, end) character offsets of the .subckt ... .ends text

    def of_model(self, model: str) -> list[Instance]:
        return [i for i in self.instances if i.model.lower() == model.lower()]

    def on_net(self, net: str) -> list[tuple[Instance, int]]:
        return [(i, k) for i in self.instances for k, n in enumerate(i.nodes) if n == net]


_MODELS = MOS_MODELS + (NPN_MODEL, CAP_MODEL, "rppd", "rhigh", "rsil", "ptap1", "ntap1")


def block(text: str, cell: str) -> Block:
    """The .subckt `cell` of a netlist (continuation lines joined) with its subcircuit instances."""
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise EdtilError(f"netlist has no .subckt {cell}")
    end = re.compile(r"^\.ends\b.*$", re.M | re.I).search(text, m.end())
    if not end:
        raise EdtilError(f"netlist has no .ends for {cell}")
    body = text[m.end():end.start()].replace("\n+", " ")
    ports = tuple(m.group(1).split())
    insts = []
    for ln in body.splitlines():
        f = ln.split()
        if not f or not f[0][:1].upper() == "X":
            continue
        # the model is the last field before the first parameter (name=value)
        k = next((j for j, x in enumerate(f) if "=" in x), len(f))
        if k < 3 or f[k - 1] not in _MODELS:
            continue
        insts.append(Instance(f[0], tuple(f[1:k - 1]), f[k - 1]))
    return Block(cell, ports, tuple(insts), (m.start(), end.end()))


def npns(b: Block) -> list[Instance]:
    q = b.of_model(NPN_MODEL)
    if not q:
        raise EdtilError(f"{b.name}: no npn13G2 in the netlist")
    return q


def nodesets(text: str, cell: str, inst: str = "xdut") -> str:
    """`.nodeset` of every npn13G2 self-heating node t of the block instanced as `inst` (the
    kit's VBIC model divides by zero at a zero start temperature rise without it)."""
    return ".nodeset " + " ".join(f"v({inst}.{q.node_path}.t)=0" for q in npns(block(text, cell)))


def node(b: Block, net: str, outer: list[str], inst: str = "xdut") -> str:
    """ngspice name, in the bench, of a net of the block: a port is the bench's own node
    (`outer`, in port order), an internal net `inst.net`."""
    if net in b.ports:
        return outer[b.ports.index(net)]
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", net):
        # e.g. an unlabelled extracted net (\$I8): ngspice's control language cannot name it
        raise EdtilError(f"{b.name}: net '{net}' cannot be probed by name in ngspice: label it in the layout")
    return f"{inst}.{net}".lower()


def vce_lets(text: str, cell: str, outer: list[str], inst: str = "xdut") -> str:
    """Control-script lines `let vce<k> = v(c) - v(e)`, one per npn13G2 of the block, ordered by
    the base net (the followers: VIN side, VIP side); the count is in `let nvce = <n>`."""
    b = block(text, cell)
    q = sorted(npns(b), key=lambda i: (i.nodes[1], i.nodes))
    lines = [f"let vce{k} = v({node(b, i.nodes[0], outer, inst)}) - v({node(b, i.nodes[2], outer, inst)})"
             for k, i in enumerate(q)]
    return "\n".join(lines)


def vce_count(text: str, cell: str) -> int:
    return len(npns(block(text, cell)))


@dataclass(frozen=True)
class CmfbSense:
    sense: tuple          # the MOS whose gate senses the output common mode (its parallel parts)
    net: str              # the sensed net (between the two sense caps)
    ref: str              # gate net of the pair's other device: the common-mode reference


def cmfb_sense(text: str, cell: str, outputs=("OP", "ON")) -> CmfbSense:
    """The CMFB sense transistor by connectivity: the net joined by one MIM cap to each output
    is the sensed common mode; the one MOS whose gate is on that net senses it, and the MOS that
    shares its source (the differential pair's tail) has the reference on its gate."""
    b = block(text, cell)
    caps = {}
    for c in b.of_model(CAP_MODEL):
        for k, out in ((0, 1), (1, 0)):
            if c.nodes[out] in outputs:
                caps.setdefault(c.nodes[k], set()).add(c.nodes[out])
    sensed = [n for n, outs in caps.items() if set(outputs) <= outs and n not in b.ports]
    if len(sensed) != 1:
        raise EdtilError(f"{cell}: CMFB sense net not found by connectivity (nets with a MIM cap to "
                         f"each of {'/'.join(outputs)}: {sensed or 'none'})")
    net = sensed[0]
    # one device, possibly extracted as parallel parts (same drain, source, bulk and model)
    gates = [i for i, k in b.on_net(net) if k == 1 and i.model in MOS_MODELS]
    kinds = {(i.model, i.nodes[0], i.nodes[2], i.nodes[3]) for i in gates}
    if len(kinds) != 1:
        raise EdtilError(f"{cell}: {len(kinds)} MOS devices with the gate on the CMFB sense net {net} "
                         "(expected 1)")
    model, _, tail, _ = kinds.pop()
    refs = {i.nodes[1] for i in b.instances if i.model == model and i not in gates
            and i.nodes[2] == tail and i.nodes[1] != net}
    if len(refs) != 1:
        raise EdtilError(f"{cell}: the CMFB pair's reference device (source on {tail}) not found "
                         f"({len(refs)} candidates)")
    return CmfbSense(tuple(gates), net, refs.pop())


def break_gate(text: str, cell: str, insts, new_net: str) -> str:
    """The netlist with the gates of `insts` moved to `new_net` (a net the block does not use)."""
    b = block(text, cell)
    if any(new_net in i.nodes for i in b.instances) or new_net in b.ports:
        raise EdtilError(f"{cell}: net {new_net} already in use")
    seg = text[b.span[0]:b.span[1]]
    for inst in insts:
        pat = re.compile(rf"^({re.escape(inst.name)}\s+\S+\s+){re.escape(inst.nodes[1])}(\s)", re.M)
        seg, n = pat.subn(lambda m: m.group(1) + new_net + m.group(2), seg, count=1)
        if n != 1:
            raise EdtilError(f"{cell}: instance {inst.name} not found to break its gate")
    return text[:b.span[0]] + seg + text[b.span[1]:]


def insert_in_block(text: str, cell: str, lines: str) -> str:
    """`lines` added at the end of the .subckt `cell`, before its .ends."""
    b = block(text, cell)
    seg = text[b.span[0]:b.span[1]]
    end = re.compile(r"^\.ends\b.*$", re.M | re.I).search(seg)
    seg = seg[:end.start()] + lines.rstrip("\n") + "\n" + seg[end.start():]
    return text[:b.span[0]] + seg + text[b.span[1]:]
