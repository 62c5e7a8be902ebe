"""Process kit"""

import os
import sys

from . import template
from .errors import EvError

KIT = template.KIT

# (layer, datatype) by the kit's names (sg13g2.lyp)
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
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "Substrate": (40, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
    "prBoundary": (189, 4),
}

# Rules of the kit's DRC deck that the drawing code keeps to (um)
RULES = {
    "Cont.size": 0.16,
    "Cont.space": 0.18,
    "Cont.in_Activ": 0.07,
    "Cont.in_GatPoly": 0.07,
    "Cont.to_gate": 0.11,
    "GatPoly.space": 0.18,
    "GatPoly.to_Activ": 0.07,
    "GatPoly.endcap": 0.18,
    "Activ.space": 0.21,
    "Metal1.width": 0.16,
    "Metal1.space": 0.18,
    "Metal1.endcap": 0.05,
    "Via1.size": 0.19,
    "Via1.space": 0.22,
    "Metal2.width": 0.20,
    "Metal2.space": 0.21,
    "Metal2.area": 0.144,
    "Via2.size": 0.19,
    "Via2.space": 0.22,
    "Metal3.width": 0.20,
    "Metal3.space": 0.21,
    "via.endcap": 0.05,
    "SalBlock.space": 0.42,
    "pSD.to_N_Activ": 0.18,
    "EXTBlock.to_pSD": 0.31,
}


def check_kit(name):
    """Fail unless name is the kit this project is drawn for."""
    if name != KIT:
        raise EvError(f"unknown kit {name!r}: evencurrent is drawn for {KIT!r} only")
    return name


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise EvError(f"PDK_ROOT is not set: it must name the folder that holds {KIT}/")
    if not os.path.isdir(os.path.join(root, KIT)):
        raise EvError(f"PDK_ROOT={root} holds no {KIT}/ folder")
    return root


def klayout_python_dirs():
    base = os.path.join(pdk_root(), KIT, "libs.tech", "klayout", "python")
    return [base, os.path.join(base, "pycell4klayout-api", "source", "python")]


_loaded = False


def load_pcells():
    """Register the kit's SG13_dev PCell library with klayout.db and return it."""
    global _loaded
    import klayout.db as db
    if not _loaded:
        dirs = klayout_python_dirs()
        lib_dir = os.path.join(dirs[0], "sg13g2_pycell_lib")
        if not os.path.isfile(os.path.join(lib_dir, "__init__.py")):
            raise EvError(f"the kit's PCell library is missing: no {lib_dir}/__init__.py")
        for d in reversed(dirs):
            if d not in sys.path:
                sys.path.insert(0, d)
        # the kit's loader writes each preprocessed module to a fixed name in the temporary
        # folder; a folder of this process's own keeps parallel builds apart
        import shutil
        import tempfile
        saved = tempfile.tempdir
        own = tempfile.mkdtemp(prefix="evencurrent-pcells-")
        tempfile.tempdir = own
        try:
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = saved
            shutil.rmtree(own, ignore_errors=True)
        _loaded = True
    lib = db.Library.library_by_name("SG13_dev")
    if lib is None:
        raise EvError("the kit's PCell library SG13_dev did not register")
    return lib


def layer(layout, name):
    """Layer index of one of the kit's layers by name."""
    try:
        ld = LAYERS[name]
    except KeyError:
        raise EvError(f"unknown layer {name!r}; known: {', '.join(sorted(LAYERS))}") from None
    return layout.layer(ld[0], ld[1])
