"""DELIBERATE TEST BUGS: two ports of a generated view exchanged in a copy: (a) the pin labels of
two top-level ports swapped in a copy of the GDS (each label's text now names the other port, its
place unchanged); (b) two ports swapped in the `.SUBCKT` line of a copy of the CDL (the body,
which connects by name, unchanged)."""
import re
from pathlib import Path

from ._patch import substitute


def swap_labels(gds: Path, cell: str, out: Path, a: str, b: str) -> str:
    """Write `out`: `gds` with the top cell's labels `a` and `b` (exactly one of each) renamed to
    each other. Returns a description."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise AssertionError(f"planted pin swap: cell {cell} not in {gds}")
    found = {a: [], b: []}
    for li in ly.layer_indexes():
        for s in top.shapes(li).each():
            if s.is_text() and s.text.string in found:
                found[s.text.string].append((s, ly.get_info(li)))
    if any(len(v) != 1 for v in found.values()):
        raise AssertionError(f"planted pin swap: labels found {({k: len(v) for k, v in found.items()})}, "
                             f"want exactly one {a} and one {b}")
    where = []
    for name, other in ((a, b), (b, a)):
        s, info = found[name][0]
        t = s.text
        t.string = other
        s.text = t
        where.append(f"{name} at ({t.x / 1000:.2f}, {t.y / 1000:.2f}) um on {info} now reads {other}")
    ly.write(str(out))
    return "pin labels swapped: " + "; ".join(where)


def swap_ports(cdl: str, cell: str, a: str, b: str) -> tuple[str, str]:
    """`cdl` with ports `a` and `b` exchanged in the `.SUBCKT <cell>` line (each present once)."""
    def repl(m):
        toks = m.group(2).split()
        if toks.count(a) != 1 or toks.count(b) != 1:
            raise AssertionError(f"planted port swap: {a} and {b} not each once in the .SUBCKT line")
        i, j = toks.index(a), toks.index(b)
        toks[i], toks[j] = toks[j], toks[i]
        return m.group(1) + " ".join(toks)
    out = substitute(cdl, rf"^(\.SUBCKT {re.escape(cell)} )(.*)$", repl, f".SUBCKT {cell} ports {a}/{b} swapped")
    return out, f".SUBCKT {cell} line with ports {a} and {b} swapped in the CDL"
