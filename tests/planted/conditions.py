"""DELIBERATE TEST BUGS: each function below changes one condition in the deck or command writer
of a copy of the source tree (never the tree itself), so that tests/test_conditions.py can show
that its comparison of the written decks with spec/detector.yaml catches that change."""
from pathlib import Path

from ._patch import substitute


def _edit(root: Path, rel: str, pattern: str, repl: str, what: str) -> None:
    f = root / rel
    f.write_text(substitute(f.read_text(), pattern, repl, what))


def temperature(root: Path) -> None:
    """Every bench one degree warmer than its corner."""
    _edit(root, "edtil/bench.py", r'^(\s+"temp": corner\.temp),$', r"\g<1> + 1,", "temperature + 1 K")


def supply(root: Path) -> None:
    """The supply 1 % above the corner's."""
    _edit(root, "edtil/bench.py", r"^(\s+vdd = corner\.vdd)(\s+#.*)?$", r"\g<1> * 1.01", "supply + 1 %")


def hbt_section(root: Path) -> None:
    """A Monte Carlo die takes the HBT's corner section without its mismatch suffix."""
    _edit(root, "edtil/pdk.py", r'^(\s+hbt = self\.hbt) \+ \(self\.suffix\[1\] if mismatch else ""\)$',
          r"\g<1>", "HBT mismatch section dropped")


def cap_section(root: Path) -> None:
    """The MIM capacitor at its typical section at every corner."""
    _edit(root, "edtil/pdk.py", r"^(\s+return list\(zip\(self\.files, \(mos, hbt, )self\.cap(, self\.res\)\)\))$",
          r'\g<1>"cap_typ"\g<2>', "cap section typical everywhere")


def offset_seed(root: Path) -> None:
    """The offset Monte Carlo's decks seeded one further on."""
    _edit(root, "edtil/characterise.py", r'^(\s+nmc=n, seed=seed \* 1000 \+ k)(, tmid="574n",)$', r"\g<1> + 1\g<2>",
          "offset MC seed + 1")


def offset_dies(root: Path) -> None:
    """The offset Monte Carlo one die short of the spec's count."""
    _edit(root, "edtil/check.py", r"^(\s+nmc, seed = mc_dies\(orow, form\))(, mc_seed\(orow, form\))$",
          r"\g<1> - 1\g<2>", "offset MC one die short")


def rf_sweep(root: Path) -> None:
    """The -3 dB sweep without its last frequency."""
    _edit(root, "edtil/characterise.py", r'^(\s+points \+= \[\(f, bw_amp\) for f in sw\["bw_f"\])(\]\s*)$',
          r"\g<1>[:-1]\g<2>", "RF sweep short of its top frequency")


def kpex_mode(root: Path) -> None:
    """The extraction run in mode RC whatever the spec says."""
    _edit(root, "edtil/pex.py", r'^(\s+"--cell", det\.name, f"--\{m\[\'engine\'\]\}", "--mode", )m\["mode"\],$',
          r'\g<1>"RC",', "kpex mode RC")


ALL = {"temperature": (temperature, ".temp"), "supply": (supply, "supply"), "hbt_section": (hbt_section, ".lib"),
       "cap_section": (cap_section, ".lib"), "offset_seed": (offset_seed, "setseed"),
       "offset_dies": (offset_dies, "dies in the decks"), "rf_sweep": (rf_sweep, "RF sweep"),
       "kpex_mode": (kpex_mode, "extraction mode")}
