"""DELIBERATE TEST BUG: squarer device SQ1A drawn at half its width (0.21 -> 0.105 um) in a copy of
the generated SPICE netlist. It unbalances the squarer quad, so eq. (4) fits worse; the eq4_fit_error
row must catch it."""
from ._patch import substitute


def plant(netlist: str) -> str:
    return substitute(netlist, r"^(XMSQ1A .* w=)0\.21u( .*)$", r"\g<1>0.105u\g<2>", "SQ1A at half width")
