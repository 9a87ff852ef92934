"""Design-rule numbers that the generator draws to, in nm, each named by its rule in the kit's
layout rules (SG13G2 Layout Rules, sections 5.5 to 5.19) and its KLayout rule deck. The
channel length is the template's [tid] l_um, which Gat.a1 (0.13 um least) allows."""
from dimpl import template as row

L = round(row.load()["tid"]["l_um"] * 1000)
GAT_W = 130             # Gat.a: GatPoly width
GAT_EXT = 180           # Gat.c: GatPoly end cap over Activ
GAT_SPACE = 180         # Gat.b: GatPoly space or notch
GAT_TO_ACT = 70         # Gat.d: GatPoly space to Activ
ACT_SPACE = 210         # Act.b: Activ space or notch
ACT_EXT = 230           # Act.c: Activ extension beyond a gate (source or drain)
CNT = 160               # Cnt.a: Cont width (fixed)
CNT_SPACE = 180         # Cnt.b: Cont space
ACT_ENC_CNT = 70        # Cnt.c: Activ enclosure of Cont
POLY_ENC_CNT = 70       # Cnt.d: GatPoly enclosure of Cont
CNT_POLY_TO_ACT = 140   # Cnt.e: Cont on GatPoly space to Activ
CNT_ACT_TO_POLY = 110   # Cnt.f: Cont on Activ space to GatPoly
M1_W = 160              # M1.a: Metal1 width
M1_SPACE = 180          # M1.b: Metal1 space or notch
M1_WIDE_SPACE = 220     # M1.e: Metal1 space to a line wider than 0.30 um over a run of 1 um
M1_ENDCAP = 50          # M1.c1: Metal1 end-cap enclosure of Cont
M1_AREA = 90000         # M1.d: Metal1 area (nm2)
V1 = 190                # V1.a: Via1 width (fixed)
V1_SPACE = 220          # V1.b: Via1 space
M1_ENC_V1 = 10          # V1.c: Metal1 enclosure of Via1
M1_ENDCAP_V1 = 50       # V1.c1: Metal1 end-cap enclosure of Via1
M2_W = 200              # M2.a: Metal2 width
M2_SPACE = 210          # M2.b: Metal2 space or notch
M2_AREA = 144000        # M2.d: Metal2 area (nm2)
M2_ENC_V1 = 5           # M2.c: Metal2 enclosure of Via1
M2_ENDCAP_V1 = 50       # M2.c1: Metal2 end-cap enclosure of Via1
NW_ENC_PACT = 310       # NW.c: NWell enclosure of P+ Activ
NW_TO_NACT = 310        # NW.d: NWell space to N+ Activ
PSD_ENC_PGATE = 300     # pSD.i: pSD enclosure of a PFET gate
PSD_TO_NGATE = 300      # pSD.j: pSD space to an NFET gate

# A contact column and the next gate column are HALF apart: half a Cont, Cnt.f and half a
# gate (255 nm) rounded up to the 130 nm routing grid's double, so that every column lies on
# that grid.
HALF = 260
assert HALF >= CNT // 2 + CNT_ACT_TO_POLY + L // 2
# Act.c holds at a diffusion's end: gate edge to Cnt.c beyond the contact column
assert HALF - L // 2 + CNT // 2 + ACT_ENC_CNT >= ACT_EXT
# Two diffusions end to end across an empty gate column: Cont, two Cnt.c and Act.b fit.
assert 2 * HALF >= CNT + 2 * ACT_ENC_CNT + ACT_SPACE
POLY_PAD = CNT + 2 * POLY_ENC_CNT           # square GatPoly under a gate contact
