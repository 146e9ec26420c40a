# Reader of the elliptic filter's tables

from pathlib import Path

NODES = ('in', 'n1', 'nl', 'n3')
GROUNDED = ('n1', 'nl', 'n3')
CORNERS = ('tt', 'ss_hot', 'ff_cold', 'sf', 'fs')
CONTROLS = ('1.4', '1.8', '2.2')
INSTANCE_COUNT = 8


class TablesError(ValueError):
    pass


def instance(fields):
    name, source, target, wiring, control = fields
    if source not in NODES or target not in GROUNDED:
        raise ValueError('unknown node')
    if wiring not in ('straight', 'crosswise') or control != 'vc':
        raise ValueError('unknown wiring or control')
    return name, (name, source, target, wiring)


def capacitor(fields):
    node = fields[0][2:]
    device = 'cap_cmim'
    if node in GROUNDED and len(fields) == 7 and fields[3] == 'sg13_hv_nmos':
        device, fields = fields[3], fields[:3] + fields[4:]
    place = fields[1:4] == ['n1', 'to', 'n3'] if node == 'c2' else fields[1:2] == [node]
    if node not in GROUNDED + ('c2',) or not place or len(fields) != (8 if node == 'c2' else 6):
        raise ValueError('unknown capacitor')
    per_side, side, units, drawn = float(fields[-4]), float(fields[-3]), int(fields[-2]), float(fields[-1])
    if side <= 0 or units < 1:
        raise ValueError('no units')
    return node, {'per_side_pf': per_side, 'side_um': side, 'units': units, 'drawn_pf': drawn, 'device': device}


def resistor(fields):
    node = fields[0][2:]
    if node not in GROUNDED or fields[1] != node:
        raise ValueError('unknown resistor')
    per_side, width, segments, length, drawn = (float(fields[2]), float(fields[3]), int(fields[4]),
                                                float(fields[5]), float(fields[6]))
    if width <= 0 or length <= 0 or segments < 1:
        raise ValueError('no segments')
    return node, {'per_side_ohm': per_side, 'width_um': width, 'segments': segments, 'length_um': length,
                  'drawn_ohm': drawn}


def prediction(fields):
    if fields[1] not in CONTROLS:
        raise ValueError('unknown V_C')
    edge, ripple, stopband, spread = (float(field) for field in fields[2:])
    return (fields[0], fields[1]), {'edge_khz': edge, 'ripple_db': ripple, 'stopband_db': stopband, 'gdd_us': spread}


def read(path):
    """Instances, capacitor arrays, rppd strings and predicted figures of sizing/elliptic_lpf.tables.

    Every line must be one of the four kinds, and each section must be whole:
    eight instances, the arrays of n1, nl, n3 and c2, the strings of n1, nl
    and n3, and a prediction at every CI corner and V_C. Anything else raises
    TablesError naming the file and line.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TablesError(f'lpf_tables: cannot read {path}: {error.strerror}') from None
    found = {'instances': {}, 'capacitors': {}, 'resistors': {}, 'predicted': {}}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or line.startswith('#'):
            continue
        if fields[0].startswith('x') and len(fields) == 5:
            section, reader = 'instances', instance
        elif fields[0].startswith('c_'):
            section, reader = 'capacitors', capacitor
        elif fields[0].startswith('r_') and len(fields) == 7:
            section, reader = 'resistors', resistor
        elif fields[0] in CORNERS and len(fields) == 6:
            section, reader = 'predicted', prediction
        else:
            raise TablesError(f'lpf_tables: {path}:{number}: cannot read {line!r}')
        try:
            key, value = reader(fields)
        except (ValueError, IndexError) as error:
            raise TablesError(f'lpf_tables: {path}:{number}: cannot read {line!r} ({error})') from None
        if key in found[section]:
            raise TablesError(f'lpf_tables: {path}:{number}: {key} is given twice')
        found[section][key] = value

    # Whole sections
    wanted = {'capacitors': set(GROUNDED) | {'c2'}, 'resistors': set(GROUNDED),
              'predicted': {(corner, control) for corner in CORNERS for control in CONTROLS}}
    for section, keys in wanted.items():
        if set(found[section]) != keys:
            missing = sorted(str(key) for key in keys - set(found[section]))
            raise TablesError(f'lpf_tables: {path} lacks {section} {", ".join(missing)}')
    if len(found['instances']) != INSTANCE_COUNT:
        raise TablesError(f'lpf_tables: {path} gives {len(found["instances"])} instances, not {INSTANCE_COUNT}')
    found['instances'] = list(found['instances'].values())
    return found
