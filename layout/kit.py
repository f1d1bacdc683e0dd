# kit: the IHP SG13G2 PCells (library SG13_dev) and the few drawing primitives that the block scripts of
# layout/ share: place a PCell, draw a box, drop a via stack, mark a pin. Coordinates in um, database
# unit 1 nm. Runs in $PYTHON_EXE (klayout module) with PDK_ROOT set; no GUI.
import atexit
import os
import shutil
import sys
import tempfile

_k = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [_k, os.path.join(_k, "pycell4klayout-api", "source", "python")]
import klayout.db as db  # noqa: E402

sys.modules["pya"] = db  # the kit's PCell code imports pya
# The kit's library writes each preprocessed PCell module to the temp folder under a fixed name and removes
# it after loading, so two layout runs at once (signoff builds its faults' copies in parallel) delete each
# other's files: "No such file or directory: /tmp/via_stack_code_pre.py" (CI run at f9cd5e5, fault
# no_startup's build). Each run loads the library in a temp folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="provant-pycell-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

LIB = db.Library.library_by_name("SG13_dev")

# GDS layer numbers (drawing purpose 0, pin 2, label text 25), from the kit's sg13g2.map.
LAYER = {"Activ": 1, "GatPoly": 5, "Cont": 6, "nSD": 7, "Metal1": 8, "Metal2": 10, "pSD": 14, "Via1": 19,
         "Via2": 29, "Metal3": 30, "NWell": 31, "MIM": 36, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67,
         "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def um(v):
    return int(round(v * 1000))


def new_layout():
    ly = db.Layout()
    ly.dbu = 0.001
    return ly


def layer(ly, name, purpose=0):
    return ly.layer(LAYER[name], purpose)


def pcell(cell, name, x=0.0, y=0.0, rot=0, mirror=False, **params):
    """Places the kit's PCell `name` with its lower-left origin moved to (x, y) um; rot in degrees (0, 90,
    180, 270), mirror about the x axis first. Device parameters are strings ('4u', '24'), as the kit wants;
    via_stack takes whole numbers for its cut counts, so numbers that are not strings pass unchanged.
    Returns the instance; inst.bbox() gives its extent in the parent."""
    ly = cell.layout()
    variant = ly.add_pcell_variant(LIB, LIB.layout().pcell_id(name), {k: v if isinstance(v, int) else str(v) for k, v in params.items()})
    trans = db.Trans(rot // 90, mirror, um(x), um(y))
    return cell.insert(db.CellInstArray(variant, trans))


def place(cell, child, x=0.0, y=0.0, rot=0, mirror=False):
    """Places a block cell drawn by another script of layout/."""
    return cell.insert(db.CellInstArray(child.cell_index(), db.Trans(rot // 90, mirror, um(x), um(y))))


def box(cell, name, x1, y1, x2, y2, purpose=0):
    """A rectangle on layer `name` from (x1, y1) to (x2, y2) um, in any corner order."""
    cell.shapes(layer(cell.layout(), name, purpose)).insert(
        db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def via(cell, x, y, bottom="Metal1", top="Metal2", cols=1, rows=1, tcols=1, trows=1):
    """The kit's via_stack PCell centred at (x, y) um, from `bottom` (Activ, GatPoly or a metal) up to `top`:
    cols x rows cuts in each of Cont and Via1 to Via4 that the stack crosses, tcols x trows in TopVia1 and
    TopVia2. The centre snaps to the 10 nm grid, so that every cut edge lies on the kit's 5 nm grid."""
    x, y = round(x * 100) / 100, round(y * 100) / 100
    return pcell(cell, "via_stack", x, y, b_layer=bottom, t_layer=top, vn_columns=cols, vn_rows=rows,
                 vt1_columns=tcols, vt1_rows=trows, vt2_columns=tcols, vt2_rows=trows)


def pin(cell, net, metal, x1, y1, x2, y2):
    """A port: metal drawn, the same box on the pin purpose, and the net's name as a label text at its centre."""
    box(cell, metal, x1, y1, x2, y2)
    box(cell, metal, x1, y1, x2, y2, purpose=2)
    text = db.Text(net, um((x1 + x2) / 2), um((y1 + y2) / 2))
    cell.shapes(layer(cell.layout(), metal, 25)).insert(text)


def write(cell, path):
    """Writes cell and everything under it to a GDS file."""
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False  # plain cells: readers need not know the kit's PCell library
    options.add_cell(cell.cell_index())
    cell.layout().write(path, options)
