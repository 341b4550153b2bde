"""Write cells/kolm__domino_pclk_1/kolm__domino_pclk_1.mag.

The replica is the keeper cell's own stage, copied from its layout with A, B
and C tied to VPWR, CLK renamed CLKD and X renamed R. The buffer sits in the
lower row pair to its right, with the two capacitors on R above it, and the
NOR2 and the PCLK inverter take the upper row pair at the right end.
Coordinates are Magic internal units of 5 nm.

    python3 scripts/magic/draw_pclk.py
"""

import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[2]
KEEPER = ROOT / "cells/kolm__and3_domino_keeper_1/kolm__and3_domino_keeper_1.mag"
CELL = "kolm__domino_pclk_1"
WIDTH = 1656  # 18 sites

shapes = {}


def rect(layer, x1, y1, x2, y2):
    shapes.setdefault(layer, []).append((x1, y1, x2, y2))


# keeper stage, less its pins, wells and rails' extents
text = KEEPER.read_text()
layer = None
for line in text.split("\n"):
    heading = re.match(r"<< (\w+) >>", line)
    if heading:
        layer = heading.group(1)
        continue
    if line.startswith("rect ") and layer not in ("nwell", "pwell", "labels"):
        rect(layer, *map(int, line.split()[1:]))

# wells, rails and implants across the whole cell
rect("nwell", -38, 261, WIDTH + 38, 827)
rect("pwell", 0, 888, WIDTH, 1088)
rect("pwell", 0, 0, WIDTH, 200)
rect("metal1", 0, -48, WIDTH, 48)
rect("metal1", 0, 1040, WIDTH, 1136)
rect("metal1", 0, 514, WIDTH, 592)
rect("metal1", 552, 496, WIDTH, 514)
rect("locali", 0, -17, WIDTH, 17)
rect("locali", 0, 1071, WIDTH, 1105)
for x in range(29, WIDTH, 92):
    rect("viali", x, -17, x + 34, 17)
    rect("viali", x, 1071, x + 34, 1105)

# Replica: A, B and C held on from VPWR. C reaches the precharge PMOS's
# own contact to the rail.
for x in (121, 213, 305):
    rect("locali", x, 440, x + 34, 514)
for x in (121, 213):
    rect("viali", x, 480, x + 34, 514)
    rect("metal1", x - 6, 468, x + 40, 496)

# row spans
BN = (47, 177)
BP = (406, 534)
TP = (630, 760)
TN = (910, 1040)


def device(gate_layer, diff_layer, row, x_left, gates, x_right):
    """Diffusion from x_left to x_right with gate columns (x1, x2) across it"""
    y1, y2 = row
    edges = [x_left]
    for g1, g2 in gates:
        rect(gate_layer, g1, y1, g2, y2)
        edges += [g1, g2]
    edges.append(x_right)
    for a, b in zip(edges[0::2], edges[1::2]):
        rect(diff_layer, a, y1, b, y2)


def contacts(layer, row, x, rows):
    for y in rows:
        rect(layer, x, y, x + 34, y + 34)


BN_CONTACTS = (59, 127)
BP_CONTACTS = (420, 488)
TP_CONTACTS = (642, 710)
TN_CONTACTS = (922, 990)

# buffer: inv1 (CLK to clkb), inv2 of two fingers (clkb to CLKD)
device("nmos", "ndiff", BN, 641, [(694, 724)], 777)
device("pmoshvt", "pdiff", BP, 641, [(694, 724)], 777)
device("nmos", "ndiff", BN, 831, [(884, 914), (970, 1000)], 1053)
device("pmoshvt", "pdiff", BP, 831, [(884, 914), (970, 1000)], 1053)
# One contact on each output's NMOS keeps its li1 clear of the rail's
for x in (649, 839, 1011):
    contacts("ndiffc", BN, x, BN_CONTACTS)
for x in (735, 925):
    contacts("ndiffc", BN, x, BN_CONTACTS[1:])
for x in (649, 735, 839, 925, 1011):
    contacts("pdiffc", BP, x, BP_CONTACTS)
for x1, x2 in ((694, 724), (884, 914), (970, 1000)):
    rect("poly", x1, 21, x2, BN[0])
    rect("poly", x1, BN[1], x2, BP[0])
    rect("poly", x1, BP[1], x2, 560)
rect("poly", 639, 284, 694, 350)
rect("polycont", 649, 300, 683, 334)
rect("poly", 829, 212, 884, 278)
rect("poly", 914, 212, 970, 278)
rect("polycont", 839, 228, 873, 262)

# buffer wiring: rails, clkb, CLKD
for x in (649, 839, 1011):
    rect("locali", x, -17, x + 34, 177)
    rect("locali", x, 404, x + 34, 552)
    rect("viali", x, 510, x + 34, 544)
rect("locali", 735, 111, 769, 538)
rect("locali", 769, 228, 839, 262)
rect("locali", 839, 211, 873, 279)
rect("locali", 925, 111, 959, 538)
rect("locali", 649, 283, 683, 351)

# capacitors on R, gate over the whole diffusion but its contacts
device("pmoshvt", "pdiff", TP, 641, [(694, 1000)], 1053)
device("nmos", "ndiff", TN, 641, [(694, 1000)], 1053)
for x in (649, 1011):
    contacts("pdiffc", TP, x, TP_CONTACTS)
    contacts("ndiffc", TN, x, TN_CONTACTS)
    rect("locali", x, 552, x + 34, 760)
    rect("locali", x, 906, x + 34, 1105)
rect("poly", 694, 604, 1000, TP[0])
rect("poly", 694, TP[1], 1000, 786)
rect("poly", 694, 884, 1000, TN[0])
rect("poly", 694, TN[1], 1000, 1066)
rect("poly", 800, 786, 880, 884)
rect("polycont", 823, 811, 857, 845)
rect("locali", 823, 794, 857, 862)

# NOR2: R at VPWR in the PMOS series pair, L 0.2
NOR_GATES = [(1160, 1200), (1256, 1296)]
device("pmoshvt", "pdiff", TP, 1107, NOR_GATES, 1349)
device("nmos", "ndiff", TN, 1107, NOR_GATES, 1349)
for x in (1115, 1307):
    contacts("pdiffc", TP, x, TP_CONTACTS)
for x in (1115, 1307):
    contacts("ndiffc", TN, x, TN_CONTACTS)
contacts("ndiffc", TN, 1211, TN_CONTACTS[:1])

# PCLK inverter, two fingers
INV_GATES = [(1456, 1486), (1542, 1572)]
device("pmoshvt", "pdiff", TP, 1403, INV_GATES, 1625)
device("nmos", "ndiff", TN, 1403, INV_GATES, 1625)
for x in (1411, 1497, 1583):
    contacts("pdiffc", TP, x, TP_CONTACTS)
for x in (1411, 1583):
    contacts("ndiffc", TN, x, TN_CONTACTS)
contacts("ndiffc", TN, 1497, TN_CONTACTS[:1])

# upper gates: R and the inverter's bar in the gap, CLK below the PMOS
for x1, x2 in NOR_GATES + INV_GATES:
    rect("poly", x1, 604, x2, TP[0])
    rect("poly", x1, TP[1], x2, TN[0])
    rect("poly", x1, TN[1], x2, 1066)
rect("poly", 1256, 520, 1296, 604)
rect("poly", 1296, 520, 1351, 586)
rect("polycont", 1307, 536, 1341, 570)
rect("poly", 1105, 795, 1160, 861)
rect("polycont", 1115, 811, 1149, 845)
rect("poly", 1401, 795, 1456, 861)
rect("poly", 1486, 795, 1542, 861)
rect("polycont", 1411, 811, 1445, 845)

# upper wiring: rails, nor, PCLK, CLK pin
for x in (1115, 1307, 1411, 1583):
    rect("locali", x, 906, x + 34, 1105)
for x in (1115, 1411, 1583):
    rect("locali", x, 552, x + 34, 760)
    rect("viali", x, 552, x + 34, 586)
rect("locali", 1115, 794, 1149, 862)
rect("locali", 1211, 811, 1245, 972)
rect("locali", 1211, 811, 1445, 845)
rect("locali", 1307, 626, 1341, 845)
rect("locali", 1411, 794, 1445, 862)
rect("locali", 1497, 626, 1531, 972)
rect("locali", 1497, 811, 1535, 853)
rect("locali", 1307, 519, 1351, 587)
rect("locali", 1317, 280, 1351, 587)

# metal1: CLKD to the replica, CLK to inv1, R to the NOR and capacitors
rect("viali", 397, 222, 431, 256)
rect("viali", 925, 222, 959, 256)
rect("metal1", 385, 216, 971, 262)
rect("viali", 649, 300, 683, 334)
rect("viali", 1317, 300, 1351, 334)
rect("metal1", 637, 294, 1363, 340)
rect("viali", 250, 805, 284, 839)
rect("viali", 823, 811, 857, 845)
rect("viali", 1115, 811, 1149, 845)
rect("metal1", 238, 799, 1161, 851)

# ports in the schematic's order, and the inner nets' names
labels = [
    ("locali", 1317, 380, 1351, 440, "CLK", "1 nsew signal input"),
    ("metal1", 0, -48, WIDTH, 48, "VGND", "2 nsew ground bidirectional"),
    ("metal1", 0, 1040, WIDTH, 1136, "VGND", "2 nsew ground bidirectional"),
    ("pwell", 60, 60, 100, 100, "VNB", "3 nsew ground bidirectional"),
    ("pwell", 60, 980, 100, 1020, "VNB", "3 nsew ground bidirectional"),
    ("nwell", 60, 400, 100, 440, "VPB", "4 nsew power bidirectional"),
    ("metal1", 0, 496, WIDTH, 592, "VPWR", "5 nsew power bidirectional"),
    ("locali", 397, 300, 431, 360, "CLKD", "6 nsew signal output"),
    ("locali", 1501, 880, 1535, 900, "PCLK", "7 nsew signal output"),
]
names = [
    ("locali", 52, 300, "rdyn"),
    ("ndiff", 174, 100, "r1"),
    ("ndiff", 266, 100, "r2"),
    ("ndiff", 358, 100, "r3"),
    ("locali", 138, 820, "R"),
    ("locali", 752, 300, "clkb"),
    ("locali", 1228, 900, "nor"),
    ("pdiff", 1228, 690, "nor1"),
]

ORDER = ["nwell", "pwell", "nmos", "pmoshvt", "ndiff", "pdiff", "ndiffc", "pdiffc",
         "poly", "polycont", "locali", "viali", "metal1"]
lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 1797800000"]
for layer in ORDER + sorted(set(shapes) - set(ORDER)):
    if layer in shapes:
        lines.append(f"<< {layer} >>")
        lines += [f"rect {x1} {y1} {x2} {y2}" for x1, y1, x2, y2 in shapes[layer]]
lines.append("<< labels >>")
for layer, x1, y1, x2, y2, name, port in labels:
    lines.append(f"flabel {layer} {x1} {y1} {x2} {y2} 0 FreeSans 160 0 0 0 {name}")
    lines.append(f"port {port}")
for layer, x, y, name in names:
    lines.append(f"flabel {layer} {x} {y} {x} {y} 0 FreeSans 160 0 0 0 {name}")
lines += [
    "<< properties >>",
    f"string FIXED_BBOX 0 0 {WIDTH} 1088",
    "string LEFclass CORE",
    "string LEFsite kolm_dbl",
    "string LEFsymmetry X Y",
    f"string MASKHINTS_HVTP 0 250 {WIDTH} 838",
    f"string MASKHINTS_NSDM 0 -38 {WIDTH} 203 0 885 {WIDTH} 1126",
    f"string MASKHINTS_PSDM 0 271 {WIDTH} 817",
    "<< end >>",
]
out = ROOT / "cells" / CELL / f"{CELL}.mag"
out.write_text("\n".join(lines) + "\n")
print(f"wrote {out.relative_to(ROOT)}")
