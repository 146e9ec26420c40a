# Guard ring rule

"""Every NMOS outside an NWell lies inside a closed ptap ring, every PMOS inside a closed ntap ring in its own NWell."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402
from common import Result, RuleError  # noqa: E402

NAME = "guard_ring"
LAYERS = ["Activ.drawing", "GatPoly.drawing", "NWell.drawing", "pSD.drawing", "Cont.drawing", "Metal1.drawing"]
SKIP_TABLE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "guard_ring_skip.txt")
ARGUMENTS = [("--skip", {"help": "table of cells that the rule skips, with reasons", "default": SKIP_TABLE})]

# A ring may go at most this far without a contact, and the search for the
# gap in an open ring closes gaps up to the same length.
UNCONTACTED_UM = 1.0


def read_skip_table(path):
    if not os.path.isfile(path):
        raise RuleError(f"skip table {path} does not exist")
    table = {}
    with open(path) as file:
        for number, line in enumerate(file, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            parts = text.split(None, 1)
            if len(parts) != 2:
                raise RuleError(f"skip table {path} line {number}: '{text}' gives no reason after the cell")
            if parts[0] in table:
                raise RuleError(f"skip table {path} line {number}: {parts[0]} is named twice")
            table[parts[0]] = parts[1]
    return table


def interior(band, wells=None):
    """Return the area enclosed by every closed loop of band, kept inside the loop's own well when wells is given."""
    inside = db.Region()
    for polygon in band.each():
        if polygon.holes() == 0:
            continue
        loop = db.Region(polygon)
        enclosed = db.Region(db.Polygon(list(polygon.each_point_hull()))) - loop
        if wells is not None:
            enclosed &= wells.interacting(loop)
        inside += enclosed
    return inside.merged()


def bands(layout, tie):
    """Return the ring's tie diffusion, the part strapped in Metal1, and the part of that contacted along it."""
    contacts = layout.region("Cont.drawing") & tie
    strapped = tie & layout.region("Metal1.drawing")
    contacted = strapped & contacts.sized(layout.units(UNCONTACTED_UM / 2))
    return {"diffusion": tie, "strap": strapped, "contacts": contacted}


def gaps(band, device, layout, wells):
    """Locate the gaps that keep band from closing round device, where a gap is at most UNCONTACTED_UM long."""
    reach = layout.units(UNCONTACTED_UM / 2)
    closed = band.sized(reach).sized(-reach)
    if device.not_inside(interior(closed, wells)).is_empty():
        pieces = (closed - band).merged()
        return [common.centre(piece.bbox(), layout.dbu) for piece in pieces.each()]
    return []


def check(layout, arguments=None):
    skip = read_skip_table(getattr(arguments, "skip", None) or SKIP_TABLE)
    if layout.name in skip:
        return [Result(layout.name, NAME, "skipped", "-", "skip", skip[layout.name])]

    # Devices: every diffusion under a gate, by its well
    activ = layout.region("Activ.drawing")
    nwell = layout.region("NWell.drawing")
    psd = layout.region("pSD.drawing")
    devices = activ.interacting(activ & layout.region("GatPoly.drawing"))
    nmos = devices.not_interacting(nwell)
    pmos = devices.inside(nwell)
    crossing = devices.interacting(nwell).not_inside(nwell)
    if devices.is_empty():
        return [Result(layout.name, NAME, "-", "0", "FAIL",
                       "no MOS device found, and the skip table does not name the cell")]

    # Rings of each tie type, at each stage of closure
    ptap = bands(layout, (activ & psd) - nwell)
    ntap = bands(layout, (activ - psd) & nwell)
    rings = {
        "ptap": {stage: interior(band) for stage, band in ptap.items()},
        "ntap": {stage: interior(band, nwell) for stage, band in ntap.items()},
    }
    tie_bands = {"ptap": ptap, "ntap": ntap}

    # Any closed ring, whatever its well, to name a ring of the wrong tie type;
    # a ptap ring has no well, so its closed interior is the one above
    enclosing = {"ptap": rings["ptap"]["contacts"], "ntap": interior(ntap["contacts"])}

    failures = []
    for polygon in crossing.each():
        failures.append(f"MOS at {common.centre(polygon.bbox(), layout.dbu)} crosses the NWell edge")
    for kind, own, other, group in (("NMOS", "ptap", "ntap", nmos), ("PMOS", "ntap", "ptap", pmos)):
        for polygon in group.each():
            device = db.Region(polygon)
            if device.not_inside(rings[own]["contacts"]).is_empty():
                continue
            where = f"{kind} at {common.centre(polygon.bbox(), layout.dbu)} not inside a closed {own} ring"
            wells = nwell if own == "ntap" else None
            if device.not_inside(rings[own]["diffusion"]).is_empty():
                if device.not_inside(rings[own]["strap"]).is_empty():
                    where += f": its ring runs more than {UNCONTACTED_UM} um without a contact"
                    stage = "contacts"
                else:
                    where += ": the ring's Metal1 strap is open"
                    stage = "strap"
            else:
                where += ": no closed tie diffusion loop around it"
                stage = "diffusion"
            located = gaps(tie_bands[own][stage], device, layout, wells)
            if located:
                where += f", gap at {', '.join(located)}"
            if device.not_inside(enclosing[other]).is_empty():
                where += f", only {'an' if other == 'ntap' else 'a'} {other} ring, the wrong tie type, surrounds it"
            failures.append(where)

    count = nmos.count() + pmos.count() + crossing.count()
    if failures:
        more = f" (and {len(failures) - 1} more)" if len(failures) > 1 else ""
        return [Result(layout.name, NAME, str(len(failures)), "0", "FAIL", failures[0] + more)]
    return [Result(layout.name, NAME, "0", "0", "pass",
                   f"{nmos.count()} NMOS in ptap rings, {pmos.count()} PMOS in ntap rings, of {count} devices")]


if __name__ == "__main__":
    sys.exit(common.main(sys.modules[__name__]))
