# Own layout rules on every GDS

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402
import guard_ring  # noqa: E402
import latchup_lub  # noqa: E402
import wide_metal_space  # noqa: E402

RULES = [guard_ring, latchup_lub, wide_metal_space]


def run(paths, layer_map_file=None, skip=None):
    """Return the report's rows, each a Result, and whether every rule passed on every GDS."""
    arguments = argparse.Namespace(skip=skip or guard_ring.SKIP_TABLE)

    # Read the layer map once, and stop before any GDS if a rule lacks a layer
    try:
        layer_map = common.read_layer_map(layer_map_file or common.layer_map_path())
        for rule in RULES:
            common.require(layer_map, rule.LAYERS, rule.NAME)
        guard_ring.read_skip_table(arguments.skip)
    except common.RuleError as error:
        return [common.Result("-", "all", "-", "-", "ERROR", str(error))], False

    rows = []
    for path in paths:
        name = os.path.splitext(os.path.basename(path))[0]
        try:
            layout = common.Layout(path, layer_map)
        except common.RuleError as error:
            rows.append(common.Result(name, "all", "-", "-", "ERROR", str(error)))
            continue
        print(f"rules: {layout.name}", flush=True)
        for rule in RULES:
            try:
                rows += rule.check(layout, arguments)
            except common.RuleError as error:
                rows.append(common.Result(layout.name, rule.NAME, "-", "-", "ERROR", str(error)))
    return rows, all(row.verdict in ("pass", "skip") for row in rows)


def table(rows):
    """Return the rows as a reStructuredText table, one line a cell and one column a rule."""
    rules = []
    cells = {}
    for row in rows:
        if row.rule not in rules:
            rules.append(row.rule)
        entry = row.figure if row.verdict in ("pass", "skip") else f"{row.figure} {row.verdict}"
        cells.setdefault(row.cell, {})[row.rule] = entry
    heading = ["cell"] + [rule.replace("wide_metal_space:", "") for rule in rules]
    body = [[cell] + [figures.get(rule, "") for rule in rules] for cell, figures in cells.items()]
    widths = [max(len(line[index]) for line in [heading] + body) for index in range(len(heading))]
    border = " ".join("=" * width for width in widths)

    def line(values):
        return " ".join(value.ljust(width) for value, width in zip(values, widths)).rstrip()

    return "\n".join([border, line(heading), border] + [line(values) for values in body] + [border]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the library's own layout rules on GDS files.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--out", required=True, help="report file")
    parser.add_argument("--table", help="the report again as a reStructuredText table")
    parser.add_argument("--layers", help="layer map, default the kit's under PDK_ROOT")
    parser.add_argument("--skip", help="guard-ring skip table")
    arguments = parser.parse_args(argv)

    rows, clean = run(arguments.gds, arguments.layers, arguments.skip)
    lines = [common.HEADER] + [row.line() for row in rows]
    for path, text in ((arguments.out, "\n".join(lines) + "\n"), (arguments.table, table(rows))):
        if path:
            os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
            with open(path, "w") as file:
                file.write(text)
    print("\n".join(lines))
    failed = sum(row.verdict not in ("pass", "skip") for row in rows)
    print(f"rules: {failed} failing lines of {len(rows)}, report in {arguments.out}")
    return 0 if clean else 1


if __name__ == "__main__":
    sys.exit(main())
