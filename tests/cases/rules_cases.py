# Own layout rule cases, drawn as GDS at test time

import math
import os
import shutil
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "rules"))
import common  # noqa: E402
import guard_ring  # noqa: E402
import latchup_lub  # noqa: E402
import wide_metal_space  # noqa: E402

LAYER_MAP = common.read_layer_map(common.layer_map_path())
PITCH = 0.34
CUT = 0.16
results = []


def report(name, ok, detail=""):
    results.append(ok)
    print(f"ok {name}" if ok else f"FAIL {name}: {detail}", flush=True)


class Drawing:
    """A one-cell layout in um, on the kit's layers."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.name = name

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYER_MAP["layers"][layer])
        self.cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def region(self, layer, region):
        index = self.layout.layer(*LAYER_MAP["layers"][layer])
        self.cell.shapes(index).insert(region)

    def write(self, folder):
        path = os.path.join(folder, self.name + ".gds")
        self.layout.write(path)
        return path


def um_region(x1, y1, x2, y2):
    return db.Region(db.Box(*(round(value * 1000) for value in (x1, y1, x2, y2))))


# Devices and rings
def nmos(drawing, x, y):
    drawing.box("Activ.drawing", x, y, x + 2.0, y + 1.0)
    drawing.box("GatPoly.drawing", x + 0.75, y - 0.3, x + 1.25, y + 1.3)


def pmos(drawing, x, y, well=True):
    nmos(drawing, x, y)
    drawing.box("pSD.drawing", x - 0.2, y - 0.2, x + 2.2, y + 1.2)
    if well:
        drawing.box("NWell.drawing", x - 0.62, y - 0.62, x + 2.62, y + 1.62)


def contacts_along(x1, y1, x2, y2):
    """Contact cuts at PITCH along the middle of a strip."""
    cuts = db.Region()
    horizontal = (x2 - x1) >= (y2 - y1)
    length = (x2 - x1) if horizontal else (y2 - y1)
    count = int((length - CUT) / PITCH) + 1
    start = (length - (count - 1) * PITCH - CUT) / 2
    for index in range(count):
        offset = start + index * PITCH
        if horizontal:
            cx, cy = x1 + offset, (y1 + y2 - CUT) / 2
        else:
            cx, cy = (x1 + x2 - CUT) / 2, y1 + offset
        cuts += um_region(cx, cy, cx + CUT, cy + CUT)
    return cuts


def ring(drawing, inner, kind="ptap", width=0.5, cut=None, strap_cut=None, bare=None, well="over"):
    """Draw a tie ring round inner; cut removes a box from every layer, strap_cut from
    Metal1 only, and bare leaves a box without contacts. An ntap ring's NWell covers
    the ring and all inside it, or with well band the ring alone."""
    x1, y1, x2, y2 = inner
    sides = [(x1 - width, y1 - width, x2 + width, y1), (x1 - width, y2, x2 + width, y2 + width),
             (x1 - width, y1, x1, y2), (x2, y1, x2 + width, y2)]
    band = db.Region()
    cuts = db.Region()
    for side in sides:
        band += um_region(*side)
    band.merge()
    for side in sides[:2]:
        cuts += contacts_along(*side)
    for side in sides[2:]:
        trimmed = (side[0], side[1] + 0.1, side[2], side[3] - 0.1)
        cuts += contacts_along(*trimmed)
    if cut:
        band -= um_region(*cut)
        cuts = cuts.not_interacting(um_region(*cut))
    if bare:
        cuts = cuts.not_interacting(um_region(*bare))
    metal = band.dup()
    if strap_cut:
        metal -= um_region(*strap_cut)
    drawing.region("Activ.drawing", band)
    drawing.region("Cont.drawing", cuts)
    drawing.region("Metal1.drawing", metal)
    if kind == "ptap":
        drawing.region("pSD.drawing", band.sized(30))
    elif well == "band":
        drawing.region("NWell.drawing", band.sized(620))
    else:
        drawing.box("NWell.drawing", x1 - width - 0.62, y1 - width - 0.62, x2 + width + 0.62, y2 + width + 0.62)


def check(rule, drawing, folder, skip=None):
    import argparse
    path = drawing.write(folder)
    arguments = argparse.Namespace(skip=skip or os.path.join(folder, "skip.txt"))
    return rule.check(common.Layout(path, LAYER_MAP), arguments)


def verdict_case(name, rule, drawing, folder, verdict, words=""):
    try:
        result = check(rule, drawing, folder)[0]
    except Exception as error:  # a case that crashes fails
        report(name, False, f"raised {error}")
        return None
    ok = result.verdict == verdict and words in result.where
    report(name, ok, f"got {result.verdict} '{result.where}', expected {verdict} with '{words}'")
    return result


def guard_ring_cases(folder):
    inner = (0.0, 0.0, 4.0, 3.0)

    # Closed ring, and a gap of one contact pitch cut through each side in turn
    drawing = Drawing("ring_closed")
    nmos(drawing, 1.0, 1.0)
    ring(drawing, inner)
    verdict_case("guard_ring/closed", guard_ring, drawing, folder, "pass", "1 NMOS in ptap rings")
    gaps = {
        "bottom": (2.0, -0.6, 2.0 + PITCH, 0.1),
        "top": (2.0, 2.9, 2.0 + PITCH, 3.6),
        "left": (-0.6, 1.5, 0.1, 1.5 + PITCH),
        "right": (3.9, 1.5, 4.6, 1.5 + PITCH),
    }
    for side, cut in gaps.items():
        drawing = Drawing(f"ring_gap_{side}")
        nmos(drawing, 1.0, 1.0)
        ring(drawing, inner, cut=cut)
        result = verdict_case(f"guard_ring/gap_{side}", guard_ring, drawing, folder, "FAIL",
                              "no closed tie diffusion loop")

        # The gap is located inside the cut
        if result is not None:
            centre = ((cut[0] + cut[2]) / 2, (cut[1] + cut[3]) / 2)
            located = result.where.split("gap at ")[-1].split(")")[0] + ")"
            try:
                x, y = (float(part) for part in located.strip("()").split(","))
                ok = abs(x - centre[0]) < 0.3 and abs(y - centre[1]) < 0.3
            except ValueError:
                ok = False
            report(f"guard_ring/gap_{side}_located", ok, f"gap reported at {located}, cut centred at {centre}")

    # Strap open over the closed diffusion, and stretches without contacts
    drawing = Drawing("ring_strap_open")
    nmos(drawing, 1.0, 1.0)
    ring(drawing, inner, strap_cut=(2.0, -0.6, 2.0 + PITCH, 0.1))
    verdict_case("guard_ring/strap_open", guard_ring, drawing, folder, "FAIL", "Metal1 strap is open")
    for gap, verdict in ((0.98, "pass"), (1.00, "pass"), (1.02, "FAIL")):
        # Two cuts exactly gap apart on the bottom side, with no cut between them
        drawing = Drawing(f"ring_bare_{gap:.2f}")
        nmos(drawing, 1.0, 1.0)
        ring(drawing, inner, bare=(1.0, -0.6, 1.0 + gap + 2 * CUT + 0.4, 0.1))
        for x in (1.2, 1.2 + CUT + gap):
            drawing.box("Cont.drawing", x, -0.33, x + CUT, -0.17)
        verdict_case(f"guard_ring/uncontacted_{gap:.2f}", guard_ring, drawing, folder, verdict,
                     "" if verdict == "pass" else "without a contact")

    # Wrong tie type, a PMOS with no ring, a PMOS in its own ntap ring, and a ring in another well
    drawing = Drawing("ring_wrong_type")
    nmos(drawing, 1.0, 1.0)
    ring(drawing, inner, kind="ntap", well="band")
    verdict_case("guard_ring/wrong_type", guard_ring, drawing, folder, "FAIL", "the wrong tie type")
    drawing = Drawing("pmos_no_ring")
    pmos(drawing, 1.0, 1.0)
    verdict_case("guard_ring/pmos_no_ring", guard_ring, drawing, folder, "FAIL", "not inside a closed ntap ring")
    drawing = Drawing("pmos_in_ring")
    pmos(drawing, 1.0, 1.0, well=False)
    ring(drawing, inner, kind="ntap")
    verdict_case("guard_ring/pmos_in_ring", guard_ring, drawing, folder, "pass", "1 PMOS in ntap rings")
    drawing = Drawing("pmos_ptap_ring")
    pmos(drawing, 1.0, 1.0)
    ring(drawing, (-1.0, -1.0, 5.0, 4.0))
    verdict_case("guard_ring/pmos_in_ptap_ring", guard_ring, drawing, folder, "FAIL", "the wrong tie type")

    # One device ringed and one not, in both drawing orders
    for order in ("ringed_first", "bare_first"):
        drawing = Drawing(f"ring_two_{order}")
        places = [(1.0, 1.0), (12.0, 1.0)] if order == "ringed_first" else [(12.0, 1.0), (1.0, 1.0)]
        for x, y in places:
            nmos(drawing, x, y)
        ring(drawing, inner)
        result = verdict_case(f"guard_ring/two_{order}", guard_ring, drawing, folder, "FAIL", "(13.000, 1.500)")
        if result is not None:
            report(f"guard_ring/two_{order}_count", result.figure == "1", f"figure {result.figure}, expected 1")

    # No device and not skipped, and a skipped cell
    drawing = Drawing("ring_empty")
    ring(drawing, inner)
    verdict_case("guard_ring/no_device", guard_ring, drawing, folder, "FAIL", "no MOS device")
    drawing = Drawing("ring_skipped")
    nmos(drawing, 1.0, 1.0)
    verdict_case("guard_ring/skipped", guard_ring, drawing, folder, "skip", "a case named in the table")


def latchup_cases(folder):
    def tie(drawing, x1, y1, x2, y2):
        drawing.box("Activ.drawing", x1, y1, x2, y2)
        drawing.box("pSD.drawing", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        drawing.box("Cont.drawing", x1 + 0.07, y1 + 0.07, x1 + 0.23, y1 + 0.23)

    def figure_case(name, boxes, expected, verdict, contacted=True):
        drawing = Drawing(f"lub_{name}")
        if contacted:
            tie(drawing, 0.0, 0.0, 1.0, 1.0)
        else:
            drawing.box("Activ.drawing", 0.0, 0.0, 1.0, 1.0)
            drawing.box("pSD.drawing", -0.03, -0.03, 1.03, 1.03)
        for box in boxes:
            drawing.box("Activ.drawing", *box)
        try:
            result = check(latchup_lub, drawing, folder)[0]
        except Exception as error:  # a case that crashes fails
            report(f"latchup_lub/{name}", False, f"raised {error}")
            return None
        figure_ok = expected is None or (result.figure != "-" and abs(float(result.figure) - expected) <= 0.003)
        report(f"latchup_lub/{name}", figure_ok and result.verdict == verdict,
               f"got {result.figure} {result.verdict}, expected {expected} {verdict}")
        return result

    # N+ whose far end lies 19.9 um and 20.1 um from the tie's edge
    figure_case("19.9", [(1.5, 0.0, 20.9, 1.0)], 19.9, "pass")
    figure_case("20.1", [(1.5, 0.0, 21.1, 1.0)], 20.1, "FAIL")

    # Hand figure: the far corner (15, 14) of the N+ to the tie's corner (1, 1)
    hand = math.hypot(15.0 - 1.0, 14.0 - 1.0)
    figure_case("hand_corner", [(5.0, 12.0, 15.0, 14.0)], hand, "pass")

    # Two violations, 22 um and 21 um, in both drawing orders
    far = (1.5, 0.0, 23.0, 1.0)
    near = (0.0, 1.5, 1.0, 22.0)
    for label, boxes in (("far_first", [far, near]), ("near_first", [near, far])):
        result = figure_case(f"two_{label}", boxes, 22.0, "FAIL")
        if result is not None:
            report(f"latchup_lub/two_{label}_where", "(23.000, 0." in result.where or "(23.000, 1." in result.where
                   or "(22.999" in result.where, f"where '{result.where}', expected at x = 23")

    # No contacted tie, and N+ only inside an NWell
    figure_case("uncontacted_tie", [(1.5, 0.0, 3.0, 1.0)], None, "FAIL", contacted=False)
    drawing = Drawing("lub_in_nwell")
    drawing.box("Activ.drawing", 30.0, 0.0, 32.0, 1.0)
    drawing.box("NWell.drawing", 29.0, -1.0, 33.0, 2.0)
    verdict_case("latchup_lub/only_in_nwell", latchup_lub, drawing, folder, "pass", "no N+ Activ outside NWell")


def wide_cases(folder):
    def lines(name, layer, wide, space, run, neighbour=0.16, length=None, second=None):
        """A wide line of width wide, and a neighbour at space from it over run."""
        length = length or max(run + 4.0, 5.0)
        drawing = Drawing(f"wide_{name}")
        drawn = f"{layer}.drawing"
        drawing.box(drawn, 0.0, 0.0, wide, length)
        x = wide + space
        drawing.box(drawn, x, 0.0, x + neighbour, run)
        if second is not None:
            drawing.box(drawn, -second - neighbour, 0.0, -second, run)
        return drawing

    def layer_result(drawing, layer):
        results = check(wide_metal_space, drawing, folder)
        return next(result for result in results if result.rule == f"wide_metal_space:{layer}")

    def case(name, drawing, layer, verdict, figure=None):
        try:
            result = layer_result(drawing, layer)
        except Exception as error:  # a case that crashes fails
            report(f"wide_metal_space/{name}", False, f"raised {error}")
            return
        ok = result.verdict == verdict and (figure is None or result.figure == figure)
        report(f"wide_metal_space/{name}", ok,
               f"got {result.figure} {result.verdict} '{result.where}', expected {figure} {verdict}")

    classes = [("Metal1", 0.30, 1.0, 0.22, 0.16), ("Metal1", 10.0, 10.0, 0.60, 0.16)]
    for layer in ("Metal2", "Metal3", "Metal4", "Metal5"):
        classes += [(layer, 0.39, 1.0, 0.24, 0.20), (layer, 10.0, 10.0, 0.60, 0.20)]
    classes.append(("TopMetal2", 5.0, 50.0, 5.0, 2.0))
    for layer, width, run, space, thin in classes:
        tag = f"{layer}_w{width:g}"
        wider = width + 0.005
        narrower = width - 0.005
        longer = run + 0.005
        shorter = run - 0.005
        case(f"{tag}_at_limit", lines(f"{tag}_at", layer, wider, space, longer, thin), layer, "pass",
             common.um(space))
        case(f"{tag}_below_limit", lines(f"{tag}_below", layer, wider, space - 0.005, longer, thin), layer,
             "FAIL", common.um(space - 0.005))
        case(f"{tag}_narrow", lines(f"{tag}_narrow", layer, narrower, space - 0.005, longer, thin), layer,
             "pass")
        case(f"{tag}_short_run", lines(f"{tag}_short", layer, wider, space - 0.005, shorter, thin), layer,
             "pass")
        case(f"{tag}_run_at", lines(f"{tag}_run", layer, wider, space - 0.005, run, thin), layer, "pass")

    # Two violations, 0.200 um and 0.210 um, in both orders, and a hand figure
    case("two_near_right", lines("two_right", "Metal1", 0.5, 0.200, 3.0, second=0.210), "Metal1", "FAIL", "0.200")
    case("two_near_left", lines("two_left", "Metal1", 0.5, 0.210, 3.0, second=0.200), "Metal1", "FAIL", "0.200")
    drawing = lines("hand", "Metal2", 0.5, 0.25, 3.0)
    try:
        result = layer_result(drawing, "Metal2")
        hand = (0.5 + 0.25) - 0.5
        ok = abs(float(result.figure) - hand) < 0.0005 and f"margin {hand - 0.24:+.3f}" in result.where
        report("wide_metal_space/hand_figure", ok, f"got {result.figure} '{result.where}', hand figure {hand:.3f}")
    except Exception as error:  # a case that crashes fails
        report("wide_metal_space/hand_figure", False, f"raised {error}")


def input_cases(folder):
    good = Drawing("input_good")
    nmos(good, 1.0, 1.0)
    ring(good, (0.0, 0.0, 4.0, 3.0))
    good_path = good.write(folder)
    garbled = os.path.join(folder, "input_garbled.gds")
    with open(garbled, "wb") as file:
        file.write(b"\x00\x06\x00\x02 this is not a stream file" * 4)
    missing = os.path.join(folder, "input_missing.gds")
    nokit = common.layer_map_path(pdk="nokit")
    garbled_map = os.path.join(folder, "garbled.lyp")
    with open(garbled_map, "w") as file:
        file.write("<layer-properties><properties><name>Activ.drawing</name>")
    short_map = os.path.join(folder, "short.lyp")
    with open(LAYER_MAP["path"]) as source, open(short_map, "w") as target:
        target.write(source.read().replace("<name>Cont.drawing</name>", "<name>Cont.unnamed</name>"))

    def command(name, arguments, named, environment=None):
        out = os.path.join(folder, f"{name}.txt")
        run = subprocess.run([sys.executable, os.path.join(ROOT, "rules", "run_rules.py"), "--out", out,
                              "--skip", os.path.join(folder, "skip.txt")] + arguments,
                             capture_output=True, text=True, env=environment)
        ok = run.returncode != 0 and named in run.stdout
        report(f"inputs/{name}", ok, f"exit {run.returncode}, output '{run.stdout.strip()[-300:]}'")

    command("missing_gds", [good_path, missing], missing)
    command("garbled_gds", [garbled], garbled)
    command("nokit_layer_map", [good_path], nokit, dict(os.environ, PDK="nokit"))
    command("garbled_layer_map", ["--layers", garbled_map, good_path], garbled_map)
    command("layer_missing", ["--layers", short_map, good_path], "Cont.drawing")

    # The clean case passes through the same command
    out = os.path.join(folder, "good.txt")
    run = subprocess.run([sys.executable, os.path.join(ROOT, "rules", "run_rules.py"), "--out", out,
                          "--skip", os.path.join(folder, "skip.txt"), good_path], capture_output=True, text=True)
    report("inputs/good", run.returncode == 0 and os.path.isfile(out), f"exit {run.returncode}: {run.stdout[-300:]}")


def main(folder):
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    with open(os.path.join(folder, "skip.txt"), "w") as file:
        file.write("ring_skipped  a case named in the table\n")
    for group in (guard_ring_cases, latchup_cases, wide_cases, input_cases):
        print(f"rules: {group.__name__}", flush=True)
        group(folder)
    print(f"cases {len(results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
