# Own layout rules, shared code

import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db


class RuleError(Exception):
    """A rule that cannot run: a missing or unreadable file, or a layer the map does not name."""


class Result:
    def __init__(self, cell, rule, figure, limit, verdict, where=""):
        self.cell = cell
        self.rule = rule
        self.figure = figure
        self.limit = limit
        self.verdict = verdict
        self.where = where

    def line(self):
        return f"{self.cell:<26} {self.rule:<28} {self.figure:>10} {self.limit:>10}  {self.verdict:<5} {self.where}"


HEADER = f"{'cell':<26} {'rule':<28} {'figure':>10} {'limit':>10}  {'verdict':<5} where"


def um(value):
    return f"{value:.3f}"


def point(x, y):
    return f"({x:.3f}, {y:.3f})"


def centre(box, dbu):
    return point((box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu)


# Layer map
#
# The kit's KLayout layer properties name every drawn layer as NAME.PURPOSE
# with its GDS layer and datatype, which is all the rules need.
def layer_map_path(pdk_root=None, pdk=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = pdk or os.environ.get("PDK", "ihp-sg13g2")
    short = pdk.split("-")[-1]
    return os.path.join(pdk_root, pdk, "libs.tech", "klayout", "tech", f"{short}.lyp")


def read_layer_map(path):
    if not os.path.isfile(path):
        raise RuleError(f"layer map {path} does not exist")
    try:
        tree = ElementTree.parse(path)
    except (ElementTree.ParseError, OSError, UnicodeDecodeError) as error:
        raise RuleError(f"layer map {path} is unreadable: {error}") from None
    layers = {}
    for properties in tree.iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if not name or not source:
            continue
        number = source.split("@")[0].strip()
        try:
            layer, datatype = (int(part) for part in number.split("/"))
        except ValueError:
            raise RuleError(f"layer map {path}: layer {name} has the unreadable source '{source}'") from None
        layers.setdefault(name.strip(), (layer, datatype))
    if not layers:
        raise RuleError(f"layer map {path} names no layer")
    return {"path": path, "layers": layers}


def require(layer_map, names, rule):
    missing = [name for name in names if name not in layer_map["layers"]]
    if missing:
        raise RuleError(f"layer map {layer_map['path']} names no {', '.join(missing)}, which {rule} needs")


# Layout
class Layout:
    def __init__(self, path, layer_map):
        if not os.path.isfile(path):
            raise RuleError(f"GDS {path} does not exist")
        self.path = path
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise RuleError(f"GDS {path} is unreadable: {str(error).splitlines()[0]}") from None
        name = os.path.splitext(os.path.basename(path))[0]
        top = self.layout.cell(name)
        if top is None:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                raise RuleError(f"GDS {path} has {len(tops)} top cells and none named {name}")
            top = tops[0]
        self.top = top
        self.name = top.name
        self.dbu = self.layout.dbu
        self.layer_map = layer_map
        self.cache = {}

    def region(self, name):
        if name not in self.cache:
            layer, datatype = self.layer_map["layers"][name]
            index = self.layout.find_layer(layer, datatype)
            if index is None:
                self.cache[name] = db.Region()
            else:
                self.cache[name] = db.Region(self.top.begin_shapes_rec(index)).merged()
        return self.cache[name]

    def units(self, microns):
        return int(round(microns / self.dbu))


# Command line of one rule
def main(rule, argv=None):
    """Run one rule's check(layout, arguments) on every GDS named, print its lines and exit on the verdict."""
    import argparse

    parser = argparse.ArgumentParser(description=rule.__doc__)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--layers", help="layer map, default the kit's under PDK_ROOT")
    for flag, options in getattr(rule, "ARGUMENTS", []):
        parser.add_argument(flag, **options)
    arguments = parser.parse_args(argv)
    try:
        layer_map = read_layer_map(arguments.layers or layer_map_path())
        require(layer_map, rule.LAYERS, rule.NAME)
        results = []
        for path in arguments.gds:
            results += rule.check(Layout(path, layer_map), arguments)
    except RuleError as error:
        print(f"{rule.NAME}: error: {error}")
        return 2
    print(HEADER)
    for result in results:
        print(result.line())
    return 1 if any(result.verdict == "FAIL" for result in results) else 0


if __name__ == "__main__":
    sys.exit("rules/common.py is a module; run one of the rules or rules/run_rules.py")
