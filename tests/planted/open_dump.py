"""DELIBERATE TEST BUG: the dump switch TDUMP held open in a copy of the generated SPICE netlist: its
NMOS gate tied to VSS instead of IDB and its PMOS gate to VDD instead of ID, so the integrator is
never dumped; the dump_time row must catch it."""
from ._patch import substitute


def plant(netlist: str) -> str:
    netlist = substitute(netlist, r"^(XMTDUMPN OP )IDB( ON VSS .*)$", r"\g<1>VSS\g<2>", "TDUMP NMOS gate on VSS")
    return substitute(netlist, r"^(XMTDUMPP OP )ID( ON VDD .*)$", r"\g<1>VDD\g<2>", "TDUMP PMOS gate on VDD")
