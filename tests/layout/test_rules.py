import os
import re
import shutil
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")
WORK = os.path.join(ROOT, "build", "tests", "rules")

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
UNUSED = (99, 0)

passed = 0
failed = 0


def check(name, ok, detail=""):
    global passed, failed
    if ok:
        passed += 1
    else:
        failed += 1
        print(f"FAIL {name}: {detail}")


# LAYOUT CASES
def gds(name, boxes, extra_cells=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, *corners in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.Box(*[round(value * 1000) for value in corners]))
    for other in extra_cells:
        layout.create_cell(other).shapes(layout.layer(*METAL1)).insert(db.Box(0, 0, 1000, 1000))
    path = os.path.join(WORK, name + ".gds")
    layout.write(path)
    return path


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1, y1, x2, y2)]


def lu_cell(name, distance):
    # The far corner of the N+ area lies at the given distance from the tie
    # corner at (2, 2). Inside an NWell next to it sit a P+ area, which is no
    # tie, and an N+ area, which is no N+ outside NWell.
    far_x = 2 + 0.6 * distance
    far_y = 2 + 0.8 * distance
    return gds(name, tie(0, 0, 2, 2) + [
        (ACTIV, 3, 3, far_x, far_y),
        (NWELL, far_x + 1, far_y - 2, far_x + 7, far_y + 5),
        *tie(far_x + 2, far_y - 1, far_x + 4, far_y + 1),
        (ACTIV, far_x + 5, far_y + 2, far_x + 6, far_y + 4),
    ])


def line_pair(name, layer, width, space, run, neighbour=0.2):
    return gds(name, [
        (layer, 0, 0, run + 4, width),
        (layer, 2, width + space, 2 + run, width + space + neighbour),
    ])


# RUNNING THE SCRIPT
def run(*arguments):
    result = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def figure_lines(output):
    return re.findall(r"^(\S+) = (\S+)$", output, re.M)


def expect(case, arguments, figures, status, tolerance=0.0005):
    code, output = run(*arguments)
    found = dict(figure_lines(output))
    check(f"{case} exit status", code == status, f"exit {code}, expected {status}\n{output}")
    for name, value in figures.items():
        text = found.get(name)
        if value == "none":
            check(f"{case} {name}", text == "none", f"printed {text}, expected none\n{output}")
            continue
        try:
            ok = abs(float(text) - value) <= tolerance
        except (TypeError, ValueError):
            ok = False
        check(f"{case} {name}", ok, f"printed {text}, expected {value}\n{output}")
    return output


def verdict(case, output, rule, word):
    check(f"{case} verdict", re.search(rf"^{re.escape(rule)}: {word}$", output, re.M) is not None,
          f"no line '{rule}: {word}'\n{output}")


def refused(case, arguments, message):
    code, output = run(*arguments)
    check(f"{case} exit status", code == 1, f"exit {code}\n{output}")
    check(f"{case} message", message in output, f"no '{message}'\n{output}")
    check(f"{case} prints no figure", not figure_lines(output), output)
    check(f"{case} prints no pass", "pass" not in output, output)


shutil.rmtree(WORK, ignore_errors=True)
os.makedirs(WORK)

# LATCH-UP
LU = ["--rule", "lu_b"]
out = expect("LU.b inside", LU + [lu_cell("lu_inside", 19.9)], {"lu_inside.lu_b_worst_um": 19.9}, 0, 0.003)
verdict("LU.b inside", out, "LU.b", "pass")
out = expect("LU.b outside", LU + [lu_cell("lu_outside", 20.1)], {"lu_outside.lu_b_worst_um": 20.1}, 1, 0.003)
verdict("LU.b outside", out, "LU.b", "FAIL")

middle = gds("lu_middle", tie(0, 0, 1, 1) + tie(39, 0, 40, 1) + [(ACTIV, 2, 0, 38, 1)])
expect("LU.b farthest point between two ties", LU + [middle], {"lu_middle.lu_b_worst_um": 19.0}, 0, 0.003)

# A tie ring 1 um wide around a square of 48 um leaves the centre of the N+
# area 24 um from it.
ring = []
for x1, y1, x2, y2 in ((0, 0, 50, 1), (0, 49, 50, 50), (0, 1, 1, 49), (49, 1, 50, 49)):
    ring += tie(x1, y1, x2, y2)
expect("LU.b inside a tie ring", LU + [gds("lu_ring", ring + [(ACTIV, 10, 10, 40, 40)])],
       {"lu_ring.lu_b_worst_um": 24.0}, 1, 0.003)

near = (ACTIV, 4, 0, 10, 2)
far = (ACTIV, -14, 0, -2, 2)
for order, boxes in (("near first", [near, far]), ("far first", [far, near])):
    path = gds("lu_two", tie(0, 0, 2, 2) + boxes)
    expect(f"LU.b two N+ areas, {order}", LU + [path], {"lu_two.lu_b_worst_um": 14.0}, 0, 0.003)

lu_pass = lu_cell("lu_pass", 8.0)
lu_fail = lu_cell("lu_fail", 21.0)
for order, files in (("failing file last", [lu_pass, lu_fail]), ("failing file first", [lu_fail, lu_pass])):
    out = expect(f"LU.b two files, {order}", LU + files,
                 {"lu_pass.lu_b_worst_um": 8.0, "lu_fail.lu_b_worst_um": 21.0}, 1, 0.003)
    verdict(f"LU.b two files, {order}", out, "LU.b", "FAIL")

# METAL1 WIDE SPACING
SPACE = ["--rule", "wide_space"]
MARGIN = "wide_space_margin_um"
out = expect("Metal1 inside", SPACE + [line_pair("m1_inside", METAL1, 0.31, 0.225, 5)],
             {f"m1_inside.{MARGIN}": 0.005}, 0)
verdict("Metal1 inside", out, "wide-metal spacing", "pass")
out = expect("Metal1 outside", SPACE + [line_pair("m1_outside", METAL1, 0.31, 0.215, 5)],
             {f"m1_outside.{MARGIN}": -0.005}, 1)
verdict("Metal1 outside", out, "wide-metal spacing", "FAIL")
expect("Metal1 line of 0.30 um", SPACE + [line_pair("m1_narrow", METAL1, 0.30, 0.2, 5)],
       {f"m1_narrow.{MARGIN}": "none"}, 0)
expect("Metal1 run of 1.00 um", SPACE + [line_pair("m1_short", METAL1, 0.31, 0.2, 1.0)],
       {f"m1_short.{MARGIN}": "none"}, 0)
expect("Metal1 run of 1.01 um", SPACE + [line_pair("m1_run", METAL1, 0.31, 0.2, 1.01)],
       {f"m1_run.{MARGIN}": -0.02}, 1)

# METAL2 TO METAL5 WIDE SPACING
for name, layer in (("m2", METAL2), ("m5", METAL5)):
    expect(f"{name} inside", SPACE + [line_pair(f"{name}_inside", layer, 0.40, 0.245, 5)],
           {f"{name}_inside.{MARGIN}": 0.005}, 0)
    expect(f"{name} outside", SPACE + [line_pair(f"{name}_outside", layer, 0.40, 0.235, 5)],
           {f"{name}_outside.{MARGIN}": -0.005}, 1)
expect("Metal2 line of 0.39 um", SPACE + [line_pair("m2_narrow", METAL2, 0.39, 0.22, 5)],
       {f"m2_narrow.{MARGIN}": "none"}, 0)
# The kit's deck, being shielded, does not flag two wide lines facing each other.
expect("Metal2 two wide lines", SPACE + [line_pair("m2_both", METAL2, 0.40, 0.23, 5, 0.40)],
       {f"m2_both.{MARGIN}": -0.01}, 1)

line = (METAL2, 0, 0, 9, 0.40)
nearer_above = [(METAL2, 0, 0.65, 9, 0.85), (METAL2, 0, -0.46, 9, -0.26)]
nearer_below = [(METAL2, 0, 0.66, 9, 0.86), (METAL2, 0, -0.45, 9, -0.25)]
for order, boxes in (("nearer above", nearer_above), ("nearer below", nearer_below)):
    expect(f"Metal2 two neighbours, {order}", SPACE + [gds("m2_two", [line] + boxes)],
           {f"m2_two.{MARGIN}": 0.01}, 0)

m1_line = (METAL1, 0, 0, 9, 0.31)
m2_line = (METAL2, 0, 10, 9, 10.40)
m1_worse = [m1_line, (METAL1, 2, 0.525, 7, 0.725), m2_line, (METAL2, 2, 10.65, 7, 10.85)]
m2_worse = [m1_line, (METAL1, 2, 0.54, 7, 0.74), m2_line, (METAL2, 2, 10.635, 7, 10.835)]
for worse, boxes in (("Metal1 worse", m1_worse), ("Metal2 worse", m2_worse)):
    expect(f"Metal1 and Metal2 in one cell, {worse}", SPACE + [gds("mixed", boxes)],
           {f"mixed.{MARGIN}": -0.005}, 1)

# 10 UM LINES
expect("Metal1 10 um inside", SPACE + [line_pair("m1_ten_inside", METAL1, 10.01, 0.61, 20, 1)],
       {f"m1_ten_inside.{MARGIN}": 0.01}, 0)
expect("Metal1 10 um outside", SPACE + [line_pair("m1_ten_outside", METAL1, 10.01, 0.59, 20, 1)],
       {f"m1_ten_outside.{MARGIN}": -0.01}, 1)
expect("Metal3 10 um outside", SPACE + [line_pair("m3_ten_outside", METAL3, 10.01, 0.59, 20, 1)],
       {f"m3_ten_outside.{MARGIN}": -0.01}, 1)
expect("Metal3 10 um run of 10.00 um", SPACE + [line_pair("m3_ten_short", METAL3, 10.01, 0.4, 10, 1)],
       {f"m3_ten_short.{MARGIN}": 0.16}, 0)
expect("Metal1 line of 10.00 um", SPACE + [line_pair("m1_ten_narrow", METAL1, 10.0, 0.4, 20, 1)],
       {f"m1_ten_narrow.{MARGIN}": 0.18}, 0)

# TOPMETAL2
expect("TopMetal2 inside", SPACE + [line_pair("tm2_inside", TOPMETAL2, 5.01, 5.01, 60, 2)],
       {f"tm2_inside.{MARGIN}": 0.01}, 0)
expect("TopMetal2 outside", SPACE + [line_pair("tm2_outside", TOPMETAL2, 5.01, 4.99, 60, 2)],
       {f"tm2_outside.{MARGIN}": -0.01}, 1)
expect("TopMetal2 run of 50 um", SPACE + [line_pair("tm2_short", TOPMETAL2, 5.01, 4.0, 50, 2)],
       {f"tm2_short.{MARGIN}": "none"}, 0)
expect("TopMetal2 line of 5 um", SPACE + [line_pair("tm2_narrow", TOPMETAL2, 5.0, 4.0, 60, 2)],
       {f"tm2_narrow.{MARGIN}": "none"}, 0)

# BOTH RULES
both = gds("both", tie(0, 0, 2, 2) + [(ACTIV, 4, 0, 10, 2), m1_line, (METAL1, 2, 0.53, 7, 0.73)])
out = expect("both rules", [both], {"both.lu_b_worst_um": 8.0, f"both.{MARGIN}": 0.0}, 0, 0.003)
verdict("both rules", out, "LU.b", "pass")
verdict("both rules", out, "wide-metal spacing", "pass")

# FILES THAT CANNOT BE MEASURED
refused("missing file", [os.path.join(WORK, "absent.gds")], "no such file")
garbage = os.path.join(WORK, "garbage.gds")
with open(garbage, "wb") as stream:
    stream.write(b"this is no layout\n" + bytes(range(256)))
refused("garbage file", [garbage], "not a readable layout")
empty = os.path.join(WORK, "empty.gds")
db.Layout().write(empty)
refused("layout without cells", [empty], "no top cell")
refused("two top cells", [gds("first_top", [(METAL1, 0, 0, 1, 1)], ["second_top"])], "2 top cells")
unused = gds("unused", [(UNUSED, 0, 0, 5, 5)])
refused("no needed layers", [unused], "no shapes on Activ")
refused("no needed layers, LU.b", LU + [unused], "no shapes on Activ")
refused("no needed layers, spacing", SPACE + [unused], "no shapes on Metal1")
refused("no substrate tie", LU + [gds("untied", [(ACTIV, 0, 0, 2, 2)])], "no substrate tie")
refused("no N+ outside NWell", LU + [gds("pmos_only", [(NWELL, 0, 0, 5, 5), *tie(1, 1, 3, 3)])],
        "no N+ Activ outside NWell")

code, output = run(*LU, os.path.join(WORK, "absent.gds"), lu_pass)
check("missing file beside a good one", code == 1 and "no such file" in output, f"exit {code}\n{output}")
verdict("missing file beside a good one", output, "LU.b", "FAIL")

# ARGUMENTS
code, output = run()
check("no arguments", code == 2 and "usage" in output, f"exit {code}\n{output}")
code, output = run("--rule", "nokit", lu_pass)
check("unknown rule", code == 2 and "invalid choice" in output, f"exit {code}\n{output}")

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
