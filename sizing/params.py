# Device parameter reader

import math
from pathlib import Path

KIT = "ihp-sg13g2"

DEVICES = {
    "nmos_l10s2": "nmos",
    "nmos_l10": "nmos",
    "nmos_l4": "nmos",
    "pmos_l10": "pmos",
    "pmos_l4": "pmos",
    "nmos_l10s2n": "nmos",
    "nmos_l10n": "nmos",
    "nmos_l4n": "nmos",
    "pmos_l10n": "pmos",
    "pmos_l4n": "pmos",
}

# Fields of each record, text or number
FIELDS = {
    "corner": {"mos": str, "res": str, "cap": str, "temp": float, "vdd": float},
    "device": {
        "type": str, "w": float, "l_eff": float, "finger": float, "vt0": float, "kp": float, "n": float,
        "kp_lin": float, "gamma": float, "phi": float, "lam": float, "gamma_th": float, "kv": float, "ef": float,
    },
    "passive": {"rppd_sheet": float, "cmim_area": float, "cmim_perimeter": float},
    "mismatch": {"avt": float, "abeta": float},
}

# Words ahead of the fields in each record
NAMES = {"corner": ("corner",), "device": ("corner", "device"), "passive": ("corner",), "mismatch": ("type",)}


def _fields(where, record, tokens):
    values = {}
    for token in tokens:
        key, equals, text = token.partition("=")
        if not equals or not key or not text:
            raise ValueError(f"{where}: '{token}' is not a key=value field")
        if key not in FIELDS[record]:
            raise ValueError(f"{where}: unknown field '{key}' in a {record} line")
        if key in values:
            raise ValueError(f"{where}: field '{key}' given twice")
        if FIELDS[record][key] is float:
            try:
                number = float(text)
            except ValueError:
                raise ValueError(f"{where}: {key}={text} is not a number") from None
            if not math.isfinite(number):
                raise ValueError(f"{where}: {key}={text} is not a finite number")
            values[key] = number
        else:
            values[key] = text
    missing = [key for key in FIELDS[record] if key not in values]
    if missing:
        raise ValueError(f"{where}: the {record} line lacks {', '.join(missing)}")
    return values


def load(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: unreadable, {error}") from None

    kit = None
    corners = {}
    devices = {}
    passives = {}
    mismatch = {}
    seen = {}

    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        tokens = line.split()
        if not tokens or tokens[0].startswith("#"):
            continue
        record = tokens[0]

        # Check the kit line on its own
        if record == "kit":
            if len(tokens) != 2:
                raise ValueError(f"{where}: a kit line holds one name")
            if kit is not None:
                raise ValueError(f"{where}: a second kit line, the first is on line {seen['kit']}")
            if tokens[1] != KIT:
                raise ValueError(f"{where}: kit {tokens[1]}, but these parameters are for {KIT}")
            kit = tokens[1]
            seen["kit"] = number
            continue

        if record not in FIELDS:
            raise ValueError(f"{where}: unknown record '{record}'")
        width = len(NAMES[record])
        if len(tokens) <= width or any("=" in token for token in tokens[1:width + 1]):
            raise ValueError(f"{where}: a {record} line starts with {' and '.join(NAMES[record])}, then its fields")
        key = (record, *tokens[1:width + 1])
        if key in seen:
            raise ValueError(f"{where}: duplicate {' '.join(key)}, first on line {seen[key]}")
        seen[key] = number
        values = _fields(where, record, tokens[width + 1:])

        # File each record under its corner or type
        if record == "corner":
            corners[tokens[1]] = values
            continue
        if record == "mismatch":
            if tokens[1] not in ("nmos", "pmos"):
                raise ValueError(f"{where}: mismatch type '{tokens[1]}' is neither nmos nor pmos")
            mismatch[tokens[1]] = values
            continue
        corner = tokens[1]
        if corner not in corners:
            raise ValueError(f"{where}: corner '{corner}' has no corner line above")
        if record == "passive":
            passives[corner] = values
            continue
        device = tokens[2]
        if device not in DEVICES:
            raise ValueError(f"{where}: unknown device '{device}'")
        if values["type"] != DEVICES[device]:
            raise ValueError(f"{where}: {device} has type={values['type']}, expected {DEVICES[device]}")
        devices.setdefault(corner, {})[device] = values

    # Demand every record that the sizing code reads
    if kit is None:
        raise ValueError(f"{path}: no kit line")
    if not corners:
        raise ValueError(f"{path}: no corner lines")
    for corner in corners:
        where = f"{path}:{seen[('corner', corner)]}"
        for device in DEVICES:
            if device not in devices.get(corner, {}):
                raise ValueError(f"{where}: corner {corner} has no device {device}")
        if corner not in passives:
            raise ValueError(f"{where}: corner {corner} has no passive line")
    for kind in ("nmos", "pmos"):
        if kind not in mismatch:
            raise ValueError(f"{path}: no mismatch line for {kind}")

    return {"kit": kit, "corners": corners, "devices": devices, "passives": passives, "mismatch": mismatch}
