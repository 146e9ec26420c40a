# The integrator's committed LEF abstract, against its GDS and its guide

import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from deck import ROOT

LEF = ROOT / 'lef' / 'gmc_integrator.lef'
GDS = ROOT / 'build' / 'gds' / 'gmc_integrator.gds'
GUIDE = ROOT / 'doc' / 'gmc_integrator.rst'
CASES = ROOT / 'tests' / 'cases' / 'lef'
PYTHON_EXE = os.environ.get('PYTHON_EXE', '/opt/eda/bin/python3')

PINS = {
    'inp': ('INPUT', 'SIGNAL'),
    'inn': ('INPUT', 'SIGNAL'),
    'outp': ('OUTPUT', 'SIGNAL'),
    'outn': ('OUTPUT', 'SIGNAL'),
    'vc': ('INPUT', 'SIGNAL'),
    'vdd': ('INOUT', 'POWER'),
    'vss': ('INOUT', 'GROUND'),
}

# Drawing layers of the kit's GDS by LEF name
METALS = {8: 'Metal1', 10: 'Metal2', 30: 'Metal3', 50: 'Metal4', 67: 'Metal5', 126: 'TopMetal1', 134: 'TopMetal2'}

# KLayout script: the top cell's bounding box, and the top-cell shape under each label
LABELS = '''
import json, sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
box = top.dbbox()
labels = []
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in top.shapes(index).each():
        if not shape.is_text():
            continue
        drawn = layout.find_layer(info.layer, 0)
        under = []
        if drawn is not None:
            point = shape.text.trans.disp
            for polygon in db.Region(top.shapes(drawn)).merged().each():
                if polygon.inside(point):
                    found = polygon.bbox().to_dtype(layout.dbu)
                    under.append([found.left, found.bottom, found.right, found.top])
        labels.append({"name": shape.text_string, "layer": info.layer, "under": under})
print(json.dumps({"box": [box.left, box.bottom, box.right, box.top], "labels": labels}))
'''


class LefError(Exception):
    pass


def read_lef(path):
    """Origin, size, pins and obstructions of the one macro in a LEF file."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f'no LEF at {path}')
    words = []
    for line in path.read_text().splitlines():
        words.extend(line.split('#', 1)[0].split())
    words.reverse()

    def take(what):
        if not words:
            raise LefError(f'{path.name} ends where {what} was expected')
        return words.pop()

    def statement(keyword):
        values = []
        while (word := take(f'the ; of {keyword}')) != ';':
            values.append(word)
        return values

    def numbers(keyword, count):
        values = statement(keyword)
        if len(values) != count:
            raise LefError(f'{keyword} has {len(values)} values in {path.name}, expected {count}')
        try:
            return [float(value) for value in values]
        except ValueError:
            raise LefError(f'{keyword} {" ".join(values)} is not numbers in {path.name}') from None

    def closing(kind, name):
        end = take(f'END {name}')
        if end != name:
            raise LefError(f'{kind} {name} is closed as {end} in {path.name}')

    def shapes(block, into):
        layer = None
        while (word := take(f'END of {block}')) != 'END':
            if word == 'LAYER':
                layer, = statement('LAYER')
            elif word == 'RECT' and layer is not None:
                into.append((layer, numbers('RECT', 4)))
            else:
                raise LefError(f'{word} in {block} of {path.name}')

    def pin(name):
        entry = {'direction': None, 'use': None, 'shapes': []}
        while (word := take(f'END {name}')) != 'END':
            if word == 'PORT':
                shapes(f'PIN {name}', entry['shapes'])
            elif word in ('DIRECTION', 'USE'):
                entry[word.lower()], = statement(word)
            else:
                statement(word)
        closing('PIN', name)
        return entry

    macro = None
    ended = False
    while words:
        word = take('a statement')
        if ended:
            raise LefError(f'{word} after END LIBRARY in {path.name}')
        if word == 'END':
            if take('LIBRARY') != 'LIBRARY':
                raise LefError(f'END outside a macro in {path.name}')
            ended = True
        elif word == 'MACRO':
            if macro is not None:
                raise LefError(f'{path.name} holds more than one macro')
            name = take('the macro name')
            macro = {'name': name, 'pins': {}, 'obstructions': []}
            while (word := take(f'END {name}')) != 'END':
                if word == 'PIN':
                    pin_name = take('the pin name')
                    macro['pins'][pin_name] = pin(pin_name)
                elif word == 'OBS':
                    shapes('OBS', macro['obstructions'])
                elif word == 'ORIGIN':
                    macro['origin'] = numbers('ORIGIN', 2)
                elif word == 'SIZE':
                    width, by, height = statement('SIZE')
                    try:
                        macro['size'] = [float(width), float(height)]
                    except ValueError:
                        raise LefError(f'SIZE {width} {by} {height} is not numbers in {path.name}') from None
                else:
                    statement(word)
            closing('MACRO', name)
        else:
            statement(word)
    if macro is None or 'origin' not in macro or 'size' not in macro:
        raise LefError(f'{path.name} has no macro with ORIGIN and SIZE')
    if not ended:
        raise LefError(f'{path.name} has no END LIBRARY')
    return macro


# Which sides of the macro a pin reaches
#
# The boundary is SIZE placed at minus ORIGIN. A pin reaches a side when one of
# its metal shapes lies inside the boundary with an edge on that side, and no
# obstruction of its own layer covers any of that edge.
EDGE_TOLERANCE = 1e-6


def boundary(macro):
    left, bottom = (-value for value in macro['origin'])
    width, height = macro['size']
    return left, bottom, left + width, bottom + height


def covers(box, edge):
    """Whether a box covers a length of an edge given as (axis, at, low, high)."""
    axis, at, low, high = edge
    x1, y1, x2, y2 = box
    across, along = ((x1, x2), (y1, y2)) if axis == 'x' else ((y1, y2), (x1, x2))
    return (across[0] <= at + EDGE_TOLERANCE and across[1] >= at - EDGE_TOLERANCE
            and min(high, along[1]) - max(low, along[0]) > EDGE_TOLERANCE)


def edge_sides(macro, name):
    if name not in macro['pins']:
        raise LefError(f'{macro["name"]} has no PIN {name}')
    left, bottom, right, top = boundary(macro)
    tolerance = EDGE_TOLERANCE
    sides = set()
    for layer, (x1, y1, x2, y2) in macro['pins'][name]['shapes']:
        if x1 < left - tolerance or y1 < bottom - tolerance or x2 > right + tolerance or y2 > top + tolerance:
            raise LefError(f'{name} has a {layer} shape outside the boundary of {macro["name"]}')
        if layer not in METALS.values():
            continue
        edges = {
            'left': (abs(x1 - left) <= tolerance, ('x', left, y1, y2)),
            'right': (abs(x2 - right) <= tolerance, ('x', right, y1, y2)),
            'bottom': (abs(y1 - bottom) <= tolerance, ('y', bottom, x1, x2)),
            'top': (abs(y2 - top) <= tolerance, ('y', top, x1, x2)),
        }
        for side, (touches, edge) in edges.items():
            blocked = any(covers(box, edge) for obstruction, box in macro['obstructions'] if obstruction == layer)
            if touches and not blocked:
                sides.add(side)
    return sorted(sides)


@pytest.fixture(scope='module')
def lef():
    return read_lef(LEF)


@pytest.fixture(scope='module')
def gds():
    assert GDS.is_file(), f'no {GDS}: run make first'
    result = subprocess.run([PYTHON_EXE, '-c', LABELS, str(GDS)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, f'KLayout could not read {GDS}:\n{result.stderr}'
    return json.loads(result.stdout)


# Pins, direction and use
def test_lef_has_the_seven_pins(lef):
    assert lef['name'] == 'gmc_integrator'
    assert sorted(lef['pins']) == sorted(PINS)


@pytest.mark.parametrize('name', PINS)
def test_lef_pin_direction_and_use(lef, name):
    entry = lef['pins'][name]
    assert (entry['direction'], entry['use']) == PINS[name]


# Size against the GDS
def test_lef_size_is_the_gds_bounding_box(lef, gds):
    left, bottom, right, top = gds['box']
    assert lef['origin'] == pytest.approx([-left, -bottom], abs=1e-6)
    assert lef['size'] == pytest.approx([right - left, top - bottom], abs=1e-6)


# Each pin is the one shape under its label, on the label's layer
@pytest.mark.parametrize('name', PINS)
def test_lef_pin_on_its_labelled_track(lef, gds, name):
    labels = [label for label in gds['labels'] if label['name'] == name]
    assert len(labels) == 1, f'{name} is labelled {len(labels)} times in the top cell'
    label = labels[0]
    assert len(label['under']) == 1, f'the label {name} lies on {len(label["under"])} top-cell shapes'
    assert lef['pins'][name]['shapes'] == [(METALS[label['layer']], pytest.approx(label['under'][0], abs=1e-6))]


# Every pin reaches the macro's edge
@pytest.mark.parametrize('name', PINS)
def test_lef_pin_reaches_the_edge(lef, name):
    sides = edge_sides(lef, name)
    print(f'lef: {name} reaches the {" and ".join(sides) or "no"} side')
    assert sides, f'{name} reaches no side of the macro clear of obstructions'


EDGE_TOUCH = {'left': ['left'], 'right': ['right'], 'bottom': ['bottom'], 'top': ['top']}


@pytest.mark.parametrize('name', EDGE_TOUCH)
def test_edge_sides_of_a_pin_on_the_boundary(name):
    assert edge_sides(read_lef(CASES / 'edge_touch.lef'), name) == EDGE_TOUCH[name]


@pytest.mark.parametrize('name', EDGE_TOUCH)
def test_edge_sides_of_a_pin_one_grid_step_short(name):
    assert edge_sides(read_lef(CASES / 'edge_short.lef'), name) == []


@pytest.mark.parametrize('name', ['a', 'b', 'c'])
def test_edge_sides_of_a_walled_pin(name):
    assert edge_sides(read_lef(CASES / 'edge_walled.lef'), name) == []


def test_edge_sides_refuse_a_pin_outside_the_boundary():
    with pytest.raises(LefError, match='a has a Metal4 shape outside the boundary'):
        edge_sides(read_lef(CASES / 'edge_outside.lef'), 'a')


def test_edge_sides_refuse_a_missing_pin():
    with pytest.raises(LefError, match='block has no PIN b'):
        edge_sides(read_lef(CASES / 'edge_no_pin.lef'), 'b')


def test_edge_sides_refuse_a_garbled_lef():
    with pytest.raises(LefError, match='ORIGIN has 1 values'):
        edge_sides(read_lef(CASES / 'edge_garbled.lef'), 'a')


# Reader against broken files
GARBLED = {
    'short_rect': 'RECT has 3 values',
    'truncated': 'ends where',
    'wrong_end': 'PIN a is closed as b',
    'size_text': 'is not numbers',
}


@pytest.mark.parametrize('case', GARBLED)
def test_reader_refuses_a_garbled_lef(case):
    with pytest.raises(LefError, match=GARBLED[case]):
        read_lef(CASES / f'{case}.lef')


def test_reader_refuses_a_missing_lef(tmp_path):
    with pytest.raises(LefError, match='no LEF at'):
        read_lef(tmp_path / 'absent.lef')


def test_reader_takes_a_clean_lef():
    macro = read_lef(CASES / 'clean.lef')
    assert macro['origin'] == [1.0, 0.5] and macro['size'] == [10.0, 5.0]
    assert macro['pins'] == {'a': {'direction': 'INPUT', 'use': 'SIGNAL', 'shapes': [('Metal4', [0.0, 1.0, 4.0, 1.3])]}}
    assert macro['obstructions'] == [('Metal1', [-1.0, -0.5, 9.0, 4.5])]


# Pin table of the guide
def guide_pins():
    text = GUIDE.read_text()
    ports = re.search(r'\nPorts\n-+\n(.*?)\n[^\n]+\n-+\n', text, re.S)
    assert ports, f'{GUIDE} has no Ports section'
    rows = []
    for block in re.split(r'\n\s*\* - ', ports.group(1))[1:]:
        rows.append([cell.strip() for cell in re.split(r'\n\s*- ', block.split('\n\n')[0])])
    header = ['pin', 'direction', 'use', 'layer', 'x (um)', 'y (um)', 'edge']
    assert header in rows, f'the Ports section of {GUIDE} has no pin table'
    start = rows.index(header) + 1
    return [row for row in rows[start:start + len(PINS)] if len(row) == len(header)]


def test_guide_pin_table_equals_lef(lef):
    table = {}
    for name, direction, use, layer, x, y, edge in guide_pins():
        left, right = (float(value) for value in x.split(' to '))
        bottom, top = (float(value) for value in y.split(' to '))
        table[name] = (direction.upper(), use.upper(), [(layer, [left, bottom, right, top])], edge.split(' and '))
    expected = {name: (entry['direction'], entry['use'], entry['shapes'], edge_sides(lef, name))
                for name, entry in lef['pins'].items()}
    assert table == expected
