"""DELIBERATE TEST BUGS: each entry of FAULTS below changes one condition in the deck or command
writer of a copy of the source tree (never the tree itself), so that tests/test_conditions.py can
show that its comparison of the written decks with spec/detector.yaml catches that change."""
from pathlib import Path

from ._patch import substitute

# name: (what it does, file, the one line's pattern, its replacement, a word the probe's report of
# the change holds)
FAULTS = {
    "temperature": ("every bench one degree warmer than its corner", "edtil/bench.py",
                    r'^(\s+"temp": corner\.temp),$', r"\g<1> + 1,", ".temp"),
    "supply": ("the supply 1 % above the corner's", "edtil/bench.py",
               r"^(\s+vdd = corner\.vdd)(\s+#.*)?$", r"\g<1> * 1.01", "supply"),
    "hbt_section": ("a Monte Carlo die takes the HBT's corner section without its mismatch suffix", "edtil/pdk.py",
                    r'^(\s+hbt = self\.hbt) \+ \(self\.suffix\[1\] if mismatch else ""\)$', r"\g<1>", ".lib"),
    "cap_section": ("the MIM capacitor at its typical section at every corner", "edtil/pdk.py",
                    r"^(\s+return list\(zip\(self\.files, \(mos, hbt, )self\.cap(, self\.res\)\)\))$",
                    r'\g<1>"cap_typ"\g<2>', ".lib"),
    "offset_seed": ("the offset Monte Carlo's decks seeded one further on", "edtil/characterise.py",
                    r'^(\s+nmc=n, seed=seed \* 1000 \+ k)(, tmid="574n",)$', r"\g<1> + 1\g<2>", "setseed"),
    "offset_dies": ("the offset Monte Carlo one die short of the spec's count", "edtil/check.py",
                    r"^(\s+nmc, seed = mc_dies\(orow, form\))(, mc_seed\(orow, form\))$", r"\g<1> - 1\g<2>",
                    "dies in the decks"),
    "rf_sweep": ("the -3 dB sweep without its last frequency", "edtil/characterise.py",
                 r'^(\s+points \+= \[\(f, bw_amp\) for f in sw\["bw_f"\])(\]\s*)$', r"\g<1>[:-1]\g<2>",
                 "RF sweep"),
    "cm_step": ("the CMFB loop's common-mode step at half the spec's current", "edtil/characterise.py",
                r"""^(\s+istep=f"\{float\(cond\['step_uA'\]\)):g\}u",(.*)$""", r'\g<1> / 2:g}u",\g<2>',
                "common-mode step"),
    "cm_sweep": ("the CMFB loop gain swept from ten times the spec's start frequency", "edtil/characterise.py",
                 r"""^(\s+fstart=f"\{float\(cond\['f_start_Hz'\]\)):g\}",(.*)$""", r'\g<1> * 10:g}",\g<2>',
                 "AC sweeps"),
    "kpex_mode": ("the extraction run in mode RC whatever the spec says", "edtil/pex.py",
                  r'^(\s+"--cell", det\.name, f"--\{m\[\'engine\'\]\}", "--mode", )m\["mode"\],$', r'\g<1>"RC",',
                  "extraction mode"),
}


def plant(root: Path, name: str) -> None:
    """Apply the fault `name` to the copy of the source tree at `root`."""
    what, rel, pattern, repl, _ = FAULTS[name]
    f = root / rel
    f.write_text(substitute(f.read_text(), pattern, repl, what))
