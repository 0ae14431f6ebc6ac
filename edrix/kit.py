"""IHP SG13G2 paths, layers and the SG13_dev PCell library."""
import os
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db


class KitError(RuntimeError):
    pass


def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2"
    if not path.is_dir():
        raise KitError(f"no ihp-sg13g2 kit under {root}")
    return path


def model_folder() -> Path:
    return kit_root() / "libs.tech" / "ngspice" / "models"


# layer, datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Substrate": (40, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "MIM": (36, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "prBoundary": (189, 4),
}

_library = None


def pcell_library() -> db.Library:
    """Load SG13_dev from the kit's KLayout Python folders."""
    global _library
    if _library is not None:
        return _library

    klayout = kit_root() / "libs.tech" / "klayout" / "python"
    for folder in (klayout / "pycell4klayout-api" / "source" / "python", klayout):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))

    # The kit's loader writes each module to NAME_pre.py in the temp folder and deletes it after the
    # import, so two processes that load SG13_dev at once collide there. Each load gets its own folder.
    private = tempfile.mkdtemp(prefix="sg13_dev-")
    shared = tempfile.tempdir
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)

    _library = db.Library.library_by_name("SG13_dev")
    if _library is None:
        raise KitError("SG13_dev did not register")
    return _library
