"""Draws the drawn core's layout as a small PNG for the docs; the PNG is generated, never edited.

    $PYTHON_EXE layout/plot_layout.py build/layout/slodrive_core.gds doc/slodrive_core_layout.png

(run by `make layout-png`; $PYTHON_EXE is a Python with KLayout's module). The upper panel is the whole
core with the metals coloured and the two MIM layers hatched; the lower panel magnifies the upper
device row (Rq, the gain array M1 and M2, the natives, the PMOS mirror) with diffusion, poly, li and
the metals up to met3. The legend, the port names, a scale bar and the line naming the GDS, the date
and the commit are drawn as shapes in a scratch copy of the layout; the GDS itself is only read.
"""

import datetime
import subprocess
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 GDS layer: (name in the legend, fill colour, KLayout dither pattern; 0 solid, 1 none)
LAYERS = [
    ((65, 20), "diff", "#2e8b3a", 0),
    ((66, 20), "poly", "#d0202a", 0),
    ((67, 20), "li1", "#b07ad8", 9),
    ((68, 20), "met1", "#2f5fd0", 5),
    ((69, 20), "met2", "#d050c0", 9),
    ((70, 20), "met3", "#20a8b8", 5),
    ((89, 44), "MIM m3_1 (capm)", "#f08c00", 8),
    ((71, 20), "met4", "#6a9a10", 1),
    ((97, 44), "MIM m3_2 (cap2m)", "#b02060", 4),
    ((72, 20), "met5", "#705030", 1),
]
ZOOM_LAYERS = ["diff", "poly", "li1", "met1", "met2", "met3"]
BOUNDARY = (235, 4)
LABELS = [(68, 5), (69, 5), (70, 5), (71, 5)]  # Magic's port labels (met1 to met4)
INK = (255, 0)  # scratch layers: the legend, texts and scale bar, and white behind block names
PAPER = (255, 1)
ZOOM_BOX = db.DBox(27, 202, 131, 221)  # Rq and the gain array, um (layout/slodrive_core.tcl's plan)
ZOOM = 5
# Names of blocks at points of layout/slodrive_core.tcl's floor plan (um). Each point must fall on the
# layer named, or the script stops: the plan has moved and these must follow it.
BLOCKS = [
    ("Cvb, 50 + 50 stacked units", (89, 44), 160, 90),
    ("Cr, 25 + 25", (89, 44), 440, 90),
    ("Cd, 18 + 18", (89, 44), 230, 290),
    ("Cvdd", (89, 44), 375, 290),
    ("Ccas", (89, 44), 470, 290),
    ("Cin", (89, 44), 14, 226),
    ("Cout", (89, 44), 50, 240),
    ("Cf", (89, 44), 16, 272),
    ("Cc", (89, 44), 14, 300),
    ("Cls", (89, 44), 42, 300),
]
# names above the magnified row, at x (um of the layout), on the first or the second line
ZOOM_NAMES = [("Rq", 31, 0), ("M1a, M2a", 52, 0), ("MR", 74.5, 0), ("MRC", 74, 1), ("M1b, M2b", 87, 0), ("MF", 122, 0)]


def text(ly, cell, layer, s, x, y, size):
    """Polygon text `s` (size um high) with its lower left at (x, y), drawn unless layer is None."""
    gen = db.TextGenerator.default_generator()
    region = gen.text(s, ly.dbu, size / (gen.height() * gen.dbu())).moved(db.DVector(x, y).to_itype(ly.dbu))
    if layer is not None:
        cell.shapes(layer).insert(region)
    return region


def run_name(gds):
    """Where the figure comes from: the GDS, today's date and the commit."""
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "no git"
    return f"drawn layout {gds}, make layout-png, {datetime.date.today():%Y-%m-%d}, commit {commit}"


def main(gds, png):
    ly = db.Layout()
    ly.read(gds)
    core = ly.top_cell()
    box = core.dbbox()
    sheet = ly.create_cell("sheet")
    sheet.insert(db.DCellInstArray(core.cell_index(), db.DTrans()))
    index = {spec: ly.layer(*spec) for spec, *_ in LAYERS}
    ink = ly.layer(*INK)
    paper = ly.layer(*PAPER)
    # the magnified device row, below the core: each layer clipped to ZOOM_BOX
    shift = db.DCplxTrans(ZOOM, 0, False, box.left - ZOOM * ZOOM_BOX.left,
                          box.bottom - 40 - ZOOM * ZOOM_BOX.top)
    clip = db.Region(ZOOM_BOX.to_itype(ly.dbu))
    for spec, name, *_ in LAYERS:
        if name in ZOOM_LAYERS:
            region = db.Region(core.begin_shapes_rec_touching(index[spec], ZOOM_BOX)) & clip
            sheet.shapes(index[spec]).insert(region.transformed(shift.to_itrans(ly.dbu)))
    zoomed = ZOOM_BOX.transformed(shift)
    frame = db.Region(zoomed.enlarged(0.6, 0.6).to_itype(ly.dbu)) - db.Region(zoomed.to_itype(ly.dbu))
    sheet.shapes(ink).insert(frame)
    sheet.shapes(ink).insert(db.Region(ZOOM_BOX.enlarged(0.6, 0.6).to_itype(ly.dbu))
                             - db.Region(ZOOM_BOX.to_itype(ly.dbu)))
    text(ly, sheet, ink, f"the gain array, x {ZOOM_BOX.left:g} to {ZOOM_BOX.right:g} um, "
         f"y {ZOOM_BOX.bottom:g} to {ZOOM_BOX.top:g} um, magnified {ZOOM:g} times: M1 in the lowest row, M2 in "
         "the two above", zoomed.left, zoomed.top + 21, 7)
    for name, x, line in ZOOM_NAMES:
        text(ly, sheet, ink, name, (shift * db.DPoint(x, 0)).x, zoomed.top + 3 + 8 * line, 6)
    for name, spec, x, y in BLOCKS:
        probe = db.DBox(x - 0.01, y - 0.01, x + 0.01, y + 0.01)
        on = db.Region(core.begin_shapes_rec_touching(index[spec], probe))
        if on.interacting(db.Region(probe.to_itype(ly.dbu))).is_empty():
            sys.exit(f"plot_layout.py: no {spec} at ({x}, {y}) for {name}: the floor plan moved")
        back = text(ly, sheet, None, name, x, y, 8)
        sheet.shapes(paper).insert(back.extents(600))
        sheet.shapes(ink).insert(back)
    # port names beside their labels
    for spec in LABELS:
        if ly.find_layer(*spec) is None:
            continue
        for shape in core.shapes(ly.find_layer(*spec)).each():
            if shape.is_text():
                p = shape.dtext.position()
                sheet.shapes(ink).insert(db.DBox(p.x - 1.5, p.y - 1.5, p.x + 1.5, p.y + 1.5))
                text(ly, sheet, ink, shape.dtext.string, p.x + 2, p.y + 1, 7)
    # legend at the right, scale bar and captions
    x0, y = box.right + 15, box.top - 12
    for spec, name, *_ in LAYERS:
        sheet.shapes(index[spec]).insert(db.DBox(x0, y, x0 + 16, y + 10))
        sheet.shapes(ink).insert(db.Region(db.DBox(x0, y, x0 + 16, y + 10).to_itype(ly.dbu)).edges().extended_in(300))
        text(ly, sheet, ink, name, x0 + 22, y + 1.5, 8)
        y -= 17
    sheet.shapes(ink).insert(db.DBox(x0, y - 6, x0 + 100, y - 3))
    text(ly, sheet, ink, "100 um", x0 + 25, y - 18, 8)
    text(ly, sheet, ink, f"slodrive_core: {box.width():.1f} x {box.height():.1f} um "
         f"({box.width() * box.height():.0f} um2, bounding box)", box.left, box.top + 8, 9)
    text(ly, sheet, ink, run_name(gds), box.left, zoomed.bottom - 16, 6)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(ly, False)
    view.active_cellview().cell = sheet
    view.max_hier()
    view.clear_layers()
    for spec, name, colour, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{spec[0]}/{spec[1]}@1"
        props.fill_color = props.frame_color = int(colour[1:], 16)
        props.dither_pattern = dither
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    for spec, colour, dither in ((BOUNDARY, 0x808080, 1), (PAPER, 0xffffff, 0), (INK, 0x000000, 0)):
        props = lay.LayerPropertiesNode()
        props.source = f"{spec[0]}/{spec[1]}@1"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    whole = sheet.dbbox().enlarged(6, 6)
    width = 1500
    view.save_image_with_options(png, width, int(width * whole.height() / whole.width()), 0, 0, 0, whole, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py CORE.gds OUT.png")
    main(*sys.argv[1:])
