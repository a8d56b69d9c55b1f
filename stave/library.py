import klayout.db as db

from .cells import Aoi21, Dff, Inv, Maj3, Nand2
from .cells.row import LIBRARY
from .primitives import MosStack, Tap

PCELLS = {"MosStack": MosStack, "Tap": Tap, "Inv": Inv, "Nand2": Nand2, "Aoi21": Aoi21, "Maj3": Maj3, "Dff": Dff}

# Library cells: fixed instances of the PCells.
CELLS = {
    "stave_inv_1": ("Inv", {"f": 1}),
    "stave_inv_2": ("Inv", {"f": 2}),
    "stave_nand2_1": ("Nand2", {"f": 1}),
    "stave_nand2_2": ("Nand2", {"f": 2}),
    "stave_aoi21_1": ("Aoi21", {"f": 1}),
    "stave_maj3_1": ("Maj3", {"f": 1}),
    "stave_dff_1": ("Dff", {"f": 1}),
}


class Stave(db.Library):
    def __init__(self):
        self.description = "STAVE radiation-tolerant datapath cells for IHP SG13G2"
        for name, pcell in PCELLS.items():
            self.layout().register_pcell(name, pcell())
        self.register(LIBRARY)


def library():
    """The STAVE library, registered once per process."""
    found = db.Library.library_by_name(LIBRARY)
    return found if found is not None else Stave()


def declaration(name):
    lib = library()
    decl = lib.layout().pcell_declaration(name)
    if decl is None:
        raise ValueError(f"{name}: no such PCell in {LIBRARY} (it has {', '.join(PCELLS)})")
    return decl


def values(pcell, params):
    """Every parameter of the PCell: its defaults, overridden by params."""
    found = {decl.name: decl.default for decl in declaration(pcell).get_parameters()}
    found.update(params)
    return found


def check(pcell, params):
    """Raise ValueError, naming the parameter, for a value that the PCell would not draw.

    layout.create_cell() does not raise for such a value: it leaves an empty cell with the error as a text.
    A script calls this before it.
    """
    declaration(pcell).check(params)


def make(pcell, params, name=None):
    """A layout holding one flat cell of the PCell, after its parameters are checked."""
    check(pcell, params)
    layout = db.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell(pcell, LIBRARY, params)
    top = layout.create_cell(name or pcell)
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    flatten(layout, top)
    top.name = name or pcell
    return layout, top


def flatten(layout, top):
    """Flatten top and drop every other cell, the PCell variants among them."""
    top.flatten(True)
    for index in [cell.cell_index() for cell in layout.each_cell() if cell.cell_index() != top.cell_index()]:
        layout.delete_cell(index)


def write(pcell, params, path, name):
    layout, _ = make(pcell, params, name)
    layout.write(str(path))
