# Drawing primitives
import os
import shutil
import struct
import sys
import tempfile
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KLAYOUT = Path(os.environ.get("KLAYOUT_PATH", PDK / "libs.tech/klayout"))

# GDS layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
M1, M2, M3, M4, M5, TM1, TM2 = range(7)
LABEL_TYPE = 25

GRID = 0.005


def nm(value):
    return int(round(value / GRID)) * int(GRID * 1000)


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        shapes = self.cell.shapes(self.layout.layer(*layer))
        shapes.insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def metal(self, level, x1, y1, x2, y2):
        self.box(METALS[level], x1, y1, x2, y2)

    def vias(self, level, x1, y1, x2, y2):
        """Fill a box with vias from level to level + 1, inside the metal margins."""
        if level == TM1:
            size, space, margin = (0.9, 1.06, 0.5)
        elif level == M5:
            size, space, margin = (0.42, 0.5, 0.45)
        else:
            size, space, margin = (0.19, 0.29, 0.1)
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        pitch = size + space
        columns = int((x2 - x1 - 2 * margin + space) / pitch + 1e-9)
        rows = int((y2 - y1 - 2 * margin + space) / pitch + 1e-9)
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for a via at level {level} in ({x1}, {y1}; {x2}, {y2})")
        left = nm((x1 + x2 - columns * pitch + space) / 2) / 1000
        bottom = nm((y1 + y2 - rows * pitch + space) / 2) / 1000
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.box(VIAS[level], x, y, x + size, y + size)

    def stack(self, low, high, x1, y1, x2, y2):
        """Metal on every level from low to high over one box, joined by vias."""
        for level in range(low, high + 1):
            self.metal(level, x1, y1, x2, y2)
        for level in range(low, high):
            self.vias(level, x1, y1, x2, y2)

    def label(self, level, text, x, y):
        layer = (METALS[level][0], LABEL_TYPE)
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Text(text, nm(x), nm(y)))

    def place(self, child, x, y, flip=False, turn=False):
        """Place a cell, mirrored about its own x axis if flip, turned by 90
        degrees counter-clockwise if turn."""
        trans = db.Trans(1 if turn else 0, flip, nm(x), nm(y))
        self.cell.insert(db.CellInstArray(child.cell_index(), trans))


def new_layout():
    """An empty sg13g2 layout with the kit's PCell library registered."""
    sys.path.append(str(KLAYOUT / "python"))
    sys.path.append(str(KLAYOUT / "python/pycell4klayout-api/source/python"))
    # The kit's library writes each preprocessed PCell module to the same
    # name in the temporary folder and deletes it after loading, so two
    # drawings started together delete each other's file. Load it from a
    # folder of this process's own.
    own = tempfile.mkdtemp(prefix="zamterm-pycell-")
    before, tempfile.tempdir = tempfile.tempdir, own
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = before
        shutil.rmtree(own, ignore_errors=True)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def pcell(layout, name, **params):
    """A kit PCell; numbers are lengths in um, strings pass as they are."""
    values = {key: value if isinstance(value, str) else f"{value:g}u"
              for key, value in params.items()}
    cell = layout.create_cell(name, "SG13_dev", values)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    return cell


def kit_npn(layout):
    kit = db.Layout()
    kit.read(str(PDK / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
    source = kit.cell("npn13G2")
    target = layout.create_cell("npn13G2")
    target.copy_tree(source)
    return target


def write_png(path, gds, script, width=600):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KLAYOUT / "tech/sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.zoom_box(box)
    pixels = view.get_pixels_with_options(width, height)
    data = pixels.to_png_data()
    # Mark the image as generated in a tEXt chunk after IHDR.
    gds = Path(gds).resolve()
    source = gds.relative_to(ROOT) if gds.is_relative_to(ROOT) else gds
    text = f"Software\0{script} (make layout), drawn from {source}".encode()
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    end = 8 + 4 + 4 + 13 + 4
    path.write_bytes(data[:end] + chunk + data[end:])


def write_cell(layout, top, gds, png, script):
    """Write the top cell and what it places, then its picture."""
    gds = Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    top_index = top.cell_index()
    for cell in list(layout.top_cells()):
        if cell.cell_index() != top_index:
            cell.prune_cell()
    layout.write(str(gds))
    print(f"wrote {gds.resolve().relative_to(ROOT)}")
    write_png(Path(png), gds, script)
    print(f"wrote {Path(png).resolve().relative_to(ROOT)}")
