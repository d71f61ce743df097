"""DELIBERATE TEST BUG: in a copy of the source tree, edtil/loop.py reads the phase margin at each
unity-gain crossing with the formula the CMFB bench used before issue 27, 180 - |phase(crossing) -
phase(10 kHz)| on the unwrapped phase of T: it takes the phase at 10 kHz as the loop's reference
and reads a phase that rises through a right-half-plane pole pair as lag. The cross-check against
the common-mode step (edtil.loop.cross_check) must reject the figures it gives."""
from pathlib import Path

from ._patch import substitute

PATTERN = r'^(\s+)crossings\.append\(\{"f": fc, "pm": 180\.0 - abs\(phase\), "phase": phase\}\)$'
BUG = (r'\g<1># deliberate test bug (tests/planted/old_pm_reading.py): the old reading\n'
       r'\g<1>old = math.degrees(ph[k] + a * (ph[k + 1] - ph[k]) - np.interp(math.log(1e4), lf, ph))\n'
       r'\g<1>crossings.append({"f": fc, "pm": 180.0 - abs(old), "phase": phase})')


def plant(tree: Path) -> None:
    f = Path(tree) / "edtil" / "loop.py"
    f.write_text(substitute(f.read_text(), PATTERN, BUG, "phase margin by the old formula"))
