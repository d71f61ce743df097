"""DELIBERATE TEST BUG: in a copy of the source tree, the sizer's trial number 2 gets a squarer
length of -1 um, which ngspice refuses; the study must record that trial as failed, with the
reason, and go on. The copy's trial carries the user attribute `planted` so the test can tell
that the copy, not the product, ran."""
from pathlib import Path

from ._patch import substitute

ANCHOR = r"^( +)sizes = apply_params\(base, trial\.params\)$"
BUG = (r"\g<0>\n"
       r"\g<1>if trial.number == 2:   # deliberate test bug (tests/planted/crash_trial.py)\n"
       r"\g<1>    sizes['squarer'] = dict(sizes['squarer'], l=-1.0)\n"
       r"\g<1>    trial.set_user_attr('planted', 'squarer l = -1 um')")


def plant(tree: Path) -> None:
    f = Path(tree) / "edtil" / "sizing.py"
    f.write_text(substitute(f.read_text(), ANCHOR, BUG, "trial 2 with a negative squarer length"))
