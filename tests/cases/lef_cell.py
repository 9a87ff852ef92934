"""A small cell for the LEF writer's tests: rails, pins A and Y, inner Metal1, one Metal2 piece.

Coordinates are in um on a 2.88 x 3.78 um frame (six 0.48 um sites). Options drop or add one
feature each, to make the writer's failure cases.
"""
import klayout.db as db

from dimpl import tech

CELL = "dimpl_lefcase_1"
W_UM = 2.88
H_UM = 3.78

CDL = f"""\
* {CELL}: LEF writer test case. Ports in an order that is neither alphabetical nor by x.
.SUBCKT {CELL} Y A VDD VSS
*.PININFO Y:O A:I VDD:B VSS:B
MN Y A VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP Y A VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
.ENDS
"""

# (x1, y1, x2, y2) in um
RAILS = {"VSS": (0.0, -0.22, W_UM, 0.22), "VDD": (0.0, 3.56, W_UM, 4.00)}
PIN_A = (0.30, 1.00, 0.87, 1.54)
DRAWING_A = (0.30, 1.00, 0.87, 2.00)            # reaches 0.46 um above the pin shape
PIN_Y = [(2.00, 1.20, 2.57, 2.40), (2.00, 2.20, 2.80, 2.40)]   # an L of two boxes
INNER_M1 = [(1.00, 0.60, 1.60, 0.80), (1.00, 0.60, 1.20, 3.00)]  # an L of two boxes
METAL2 = (0.40, 2.50, 2.40, 2.70)
STRAY_PIN = (1.50, 2.00, 1.70, 2.60)             # a pin shape no label names


def box(layout, coords_um):
    return db.DBox(*coords_um).to_itype(layout.dbu)


def draw(path, cell=CELL, boundary=True, drawing_a=True, pin_a=True, label_a=True, stray_pin=False,
         label_y="Y", metal2=True, metal1=True, reverse=False):
    """Write the case to path. reverse=True inserts every shape in the opposite order."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    m1, m1_pin, m1_text = (tech.make(layout, n) for n in ("Metal1.drawing", "Metal1.pin", "Metal1.text"))
    shapes = []  # (layer, shape)
    if boundary:
        shapes.append((tech.make(layout, "prBoundary.boundary"), box(layout, (0, 0, W_UM, H_UM))))
    if metal1:
        for net, rail in RAILS.items():
            shapes += [(m1, box(layout, rail)), (m1_pin, box(layout, rail))]
            shapes.append((m1_text, db.DText(net, db.DTrans(W_UM / 2, (rail[1] + rail[3]) / 2)).to_itype(layout.dbu)))
        if drawing_a:
            shapes.append((m1, box(layout, DRAWING_A)))
        if pin_a:
            shapes.append((m1_pin, box(layout, PIN_A)))
        if label_a:
            shapes.append((m1_text, db.DText("A", db.DTrans(0.585, 1.27)).to_itype(layout.dbu)))
        for piece in PIN_Y:
            shapes += [(m1, box(layout, piece)), (m1_pin, box(layout, piece))]
        shapes.append((m1_text, db.DText(label_y, db.DTrans(2.285, 1.80)).to_itype(layout.dbu)))
        shapes += [(m1, box(layout, piece)) for piece in INNER_M1]
        if stray_pin:
            shapes += [(m1, box(layout, STRAY_PIN)), (m1_pin, box(layout, STRAY_PIN))]
    if metal2:
        shapes.append((tech.make(layout, "Metal2.drawing"), box(layout, METAL2)))
    for layer, shape in reversed(shapes) if reverse else shapes:
        top.shapes(layer).insert(shape)
    layout.write(str(path))


def write_case(directory, cdl=True, **options):
    """GDS, CDL and a sign-off configuration under directory; returns the configuration path."""
    (directory / "gds").mkdir(parents=True, exist_ok=True)
    (directory / "cdl").mkdir(exist_ok=True)
    draw(directory / "gds" / f"{CELL}.gds", **options)
    if cdl:
        (directory / "cdl" / f"{CELL}.cdl").write_text(CDL)
    config = directory / "dimpl.toml"
    config.write_text(
        "[library]\n"
        f'cells = ["{CELL}"]\n'
        f'layout = "{directory}/gds/{{cell}}.gds"\n'
        f'schematic = "{directory}/cdl/{{cell}}.cdl"\n'
    )
    return config
