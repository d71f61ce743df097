import os
import shutil

import pytest

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")


def have_tools():
    return shutil.which("ngspice") is not None and os.path.isdir(KIT)


needs_sim = pytest.mark.skipif(not have_tools(), reason="ngspice or the IHP kit is missing")
