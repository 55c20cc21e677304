"""Kit cell models for Icarus."""

import os
import re
from pathlib import Path

# Icarus 13 stops on an edge-sensitive path under ifnone ("sorry: ifnone with an edge-sensitive
# path is not supported"). The copy drops those path delays, which are all zero in the kit's
# models; the functions and the timing checks that drive the delayed signals stay.
IFNONE_PATH = re.compile(r"^[ \t]*ifnone[ \t]*\n[^\n]*\n", re.M)


class KitError(RuntimeError):
    pass


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    for name in ("sg13g2_stdcell.v", "sg13g2_udp.v"):
        if not (folder / name).is_file():
            raise KitError(f"the kit has no {folder / name}")
    return folder


def write_models(folder, text=None):
    """Write the cell models for Icarus into folder; return the files to compile."""
    kit = kit_folder()
    if text is None:
        text = (kit / "sg13g2_stdcell.v").read_text()
    models = IFNONE_PATH.sub("", text)
    if re.search(r"\bifnone\b", models):
        raise KitError("an ifnone path in the cell models is not in the expected two-line form")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sg13g2_stdcell.v"
    path.write_text(models)
    return [path, kit / "sg13g2_udp.v"]
