# -----------------------------------------------------------------------------
# merge_fingers.py  Parallel MOS fingers of an extracted netlist merged
# -----------------------------------------------------------------------------
import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from post.common import spice_number  # noqa: E402

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUMMED     = ("w", "as", "ad", "ps", "pd")
SWAPPED    = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
SHORTEST   = {"x": 3, "m": 3, "c": 4, "r": 4, "d": 4, "q": 5, "l": 4}
PARAMETER  = re.compile(r"([a-z_][a-z0-9_]*)=(\S+)", re.IGNORECASE)
EXPRESSION = re.compile(r"\{.*\}|'.*'")
UNITS      = {"w": (1e-6, "u"), "ps": (1e-6, "u"), "pd": (1e-6, "u"),
              "as": (1e-12, "p"), "ad": (1e-12, "p")}

# Outer fringe per um of finger width (cfrw at rfmode 0, constant and
# pre_layout terms) from sg13g2_moslv_parm.lib and sg13g2_moshv_parm.lib. The
# kit divides it by ng, so a merged card keeps one finger's fringe, and the
# other fingers' is added back as gate-drain and gate-source capacitors.
# pre_layout=1 instead restores Cgg but leaves Cgd 15% short of the fingers
# (benches/device_cap.sp), so pre_layout stays as Magic wrote it.
FRINGE     = {"sg13_lv_nmos": (2e-16, 0.0), "sg13_lv_pmos": (1e-16, 0.0),
              "sg13_hv_nmos": (0.0, 1.2e-16), "sg13_hv_pmos": (0.0, 0.0)}


class NetlistError(ValueError):
    pass


@dataclass
class Statement:
    number: int                         # first line, for messages
    lines: list                         # physical lines as read
    text: str = ""                      # logical line, continuations joined

    def add(self, line):
        self.lines.append(line)
        self.text += " " + line.lstrip()[1:]


@dataclass
class Transistor:
    statement: Statement
    name: str
    nets: list                          # drain, gate, source, bulk
    model: str
    parameters: dict                    # name in lower case -> text, in order
    fingers_key: str                    # ng on a subcircuit, nf on an M card
    merged: list = field(default_factory=list)


# -- Numbers ------------------------------------------------------------------

def number(text, what, statement):
    try:
        value = spice_number(text)
    except ValueError:
        raise NetlistError(f"line {statement.number}: cannot read {what}={text}") from None
    if not math.isfinite(value):
        raise NetlistError(f"line {statement.number}: cannot read {what}={text}")
    return value


def fingers(device):
    text = device.parameters.get(device.fingers_key, "1")
    value = number(text, device.fingers_key, device.statement)
    if value < 1 or value != int(value):
        raise NetlistError(f"line {device.statement.number}: {device.fingers_key}={text} is not a whole number of fingers")
    return int(value)


def format_number(value, key):
    scale, suffix = UNITS[key]
    return f"{value / scale:.9g}{suffix}"


def number_key(text):
    # Compare numbers by value, so that 0.13u and 130n are the same length.
    try:
        return f"{spice_number(text):.6g}"
    except ValueError:
        return text.lower()


# -- Reading ------------------------------------------------------------------

def statements(text):
    """Physical lines grouped into statements and comments, in order."""
    items = []
    last = None
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if last is None:
                raise NetlistError(f"line {number}: a continuation with no line before it")
            last.add(line)
            continue
        item = Statement(number, [line], stripped)
        items.append(item)
        if stripped and not stripped.startswith("*"):
            last = item
    return items


def code_of(text):
    # Inline comments end a card in ngspice ($ or ; after a blank).
    return re.split(r"\s[$;]", text, maxsplit=1)[0].strip()


def split_card(statement):
    """Name, nodes, model and parameters of a device card."""
    text = re.sub(r"\s*=\s*", "=", code_of(statement.text))
    tokens = text.split()
    first = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    head, tail = tokens[:first], tokens[first:]

    parameters = {}
    for token in tail:
        match = PARAMETER.fullmatch(token)
        if not match:
            raise NetlistError(f"line {statement.number}: cannot read the parameter {token!r}")
        key, value = match.group(1).lower(), match.group(2)
        if not EXPRESSION.fullmatch(value):
            number(value, key, statement)
        parameters[key] = value
    return head, parameters


def parse_device(statement):
    head, parameters = split_card(statement)
    letter = head[0][0].lower() if head else ""
    if letter not in SHORTEST or len(head) < SHORTEST[letter]:
        raise NetlistError(f"line {statement.number}: cannot read the device line {code_of(statement.text)!r}")
    name = head[0]

    if letter == "x":
        model = head[-1].lower()
        if model not in MOS_MODELS:
            if any(token.lower() in MOS_MODELS for token in head[1:-1]):
                raise NetlistError(f"line {statement.number}: {name} has a MOS model among its terminals")
            return None
        nets, fingers_key = head[1:-1], "ng"
    elif letter == "m":
        model, nets, fingers_key = head[-1].lower(), head[1:-1], "nf"
    else:
        if letter in "cr":
            if len(head) != 4:
                raise NetlistError(f"line {statement.number}: cannot read the device line {code_of(statement.text)!r}")
            number(head[3], "value", statement)
        return None

    if len(nets) != 4:
        raise NetlistError(f"line {statement.number}: {name} has {len(nets)} terminals, a MOS device has 4")
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"line {statement.number}: {name} has no {key}")
    device = Transistor(statement, name, [net.lower() for net in nets], model, parameters, fingers_key)
    for key in ("w", "l", *SUMMED):
        if key in parameters:
            number(parameters[key], key, statement)
    fingers(device)
    if letter == "x":
        pre_layout(device)
    return device


def pre_layout(device):
    text = device.parameters.get("pre_layout", "1")
    value = number(text, "pre_layout", device.statement)
    if value not in (0, 1):
        raise NetlistError(f"line {device.statement.number}: pre_layout={text} is neither 0 nor 1")
    return int(value)


def group_key(device, scope):
    drain, gate, source, bulk = device.nets
    finger_width = number(device.parameters["w"], "w", device.statement) / fingers(device)
    others = tuple((key, number_key(value)) for key, value in sorted(device.parameters.items())
                   if key not in SUMMED and key != device.fingers_key)
    present = tuple(key for key in SUMMED if key in device.parameters)
    # Fingers of unequal width stay apart because the model spreads w evenly over ng.
    return (scope, device.statement.text[0].lower(), device.model, gate, bulk,
            frozenset((drain, source)), f"{finger_width:.6g}", others, present)


def split_groups(devices, splits):
    """Each merged device on a gate of splits parted into that many devices
    of equal finger count, or into its fingers where it has fewer.

    The kit draws w and l once per instance, so the schematic gives such a
    device as that many instances, and the netlist keeps their draws.
    """
    parted = []
    for device in devices:
        count = splits.get(device.nets[1])
        fingers_in = [device, *device.merged]
        if not count:
            parted.append(device)
            continue
        if any(fingers(finger) != 1 for finger in fingers_in):
            raise NetlistError(f"line {device.statement.number}: {device.name} on {device.nets[1]} "
                               f"is not one device a finger, so it cannot be parted")
        total = len(fingers_in)
        parts = min(count, total)
        if total % parts:
            raise NetlistError(f"line {device.statement.number}: the {total} fingers of {device.name} "
                               f"on {device.nets[1]} do not part into {parts} equal devices")
        size = total // parts
        for start in range(0, total, size):
            head, *rest = fingers_in[start:start + size]
            head.merged = rest
            parted.append(head)
    return parted


def read_netlist(path, splits=None):
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the file ({error.strerror})") from None
    items = statements(text)

    scope = 0
    subcircuits = 0
    depth = 0
    groups = {}
    devices = []
    for item in items:
        code = code_of(item.text)
        if not code or code.startswith("*"):
            continue
        word = code.split()[0].lower()
        if word == ".subckt":
            subcircuits += 1
            depth += 1
            scope += 1
            continue
        if word == ".ends":
            if depth == 0:
                raise NetlistError(f"line {item.number}: .ends with no .subckt")
            depth -= 1
            scope += 1
            continue
        if word.startswith("."):
            continue

        device = parse_device(item)
        if device is None:
            continue
        key = group_key(device, scope)
        if key in groups:
            groups[key].merged.append(device)
        else:
            groups[key] = device
            devices.append(device)

    if subcircuits == 0:
        raise NetlistError("no .subckt in the file")
    if depth != 0:
        raise NetlistError("the file ends inside a .subckt")
    splits = splits or {}
    missing = sorted(set(splits) - {device.nets[1] for device in devices})
    if missing:
        raise NetlistError(f"no MOS has its gate on {', '.join(missing)}")
    return items, split_groups(devices, splits)


# -- Merging ------------------------------------------------------------------

def merged_card(device):
    drain = device.nets[0]
    totals = {key: number(device.parameters[key], key, device.statement)
              for key in SUMMED if key in device.parameters}
    count = fingers(device)
    for other in device.merged:
        swapped = other.nets[0] != drain
        for key in totals:
            source_key = SWAPPED[key] if swapped and key in SWAPPED else key
            totals[key] += number(other.parameters[source_key], source_key, other.statement)
        count += fingers(other)

    parameters = {}
    for key, value in device.parameters.items():
        if key in totals:
            value = format_number(totals[key], key)
        elif key == device.fingers_key:
            value = str(count)
        parameters[key] = value
        if key == "w" and device.fingers_key not in device.parameters:
            parameters[device.fingers_key] = str(count)

    head = code_of(device.statement.text).split()[:6]
    return [" ".join(head + [f"{key}={value}" for key, value in parameters.items()]), *fringe_cards(device)]


def fringe_cards(device):
    """Capacitors for the fringe of every finger but one, for a kit subcircuit."""
    if device.fingers_key != "ng":
        return []
    rfmode = device.parameters.get("rfmode", "0")
    if number(rfmode, "rfmode", device.statement) != 0:
        raise NetlistError(f"line {device.statement.number}: {device.name} has rfmode={rfmode}, "
                           f"whose fringe the merge does not know")

    constant, per_pre_layout = FRINGE[device.model]
    finger_width = number(device.parameters["w"], "w", device.statement) / fingers(device)
    farads = (constant + per_pre_layout * pre_layout(device)) * finger_width * 1e6 * len(device.merged)
    if farads == 0:
        return []

    drain, gate, source, _ = code_of(device.statement.text).split()[1:5]
    return [f"C{device.name}_fringe_{side} {gate} {net} {farads:.6g}"
            for side, net in (("drain", drain), ("source", source)) if net.lower() != gate.lower()]


def merge(items, devices):
    removed = {id(other.statement) for device in devices for other in device.merged}
    rewritten = {id(device.statement): merged_card(device) for device in devices if device.merged}

    # Names are unique within a subcircuit
    scope, names, scopes = 0, {}, {}
    for item in items:
        words = code_of(item.text).split()
        if words and words[0].lower() in (".subckt", ".ends"):
            scope += 1
        elif words:
            names.setdefault(scope, set()).add(words[0].lower())
            scopes[id(item)] = scope
    for statement, cards in rewritten.items():
        taken = names[scopes[statement]]
        for card in cards[1:]:
            name = card.split()[0]
            if name.lower() in taken:
                raise NetlistError(f"the fringe capacitor {name} is already in the netlist")
            taken.add(name.lower())

    lines = []
    for item in items:
        if id(item) in removed:
            continue
        if id(item) in rewritten:
            lines.extend(rewritten[id(item)])
        else:
            lines.extend(item.lines)
    return lines, sum(len(cards) - 1 for cards in rewritten.values())


# -- Command line -------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="merge_fingers.py",
                                     description="Merge the parallel MOS fingers of an extracted netlist.")
    parser.add_argument("input", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--split", action="append", default=[], metavar="NET=COUNT",
                        help="part each device on this gate net into COUNT devices of equal fingers")
    args = parser.parse_args(argv)

    try:
        splits = {}
        for entry in args.split:
            net, equals, count = entry.partition("=")
            if not net or not equals or not count.isdigit() or int(count) < 1:
                raise NetlistError(f"--split {entry} is not NET=COUNT")
            splits[net.lower()] = int(count)
        items, devices = read_netlist(args.input, splits)
        lines, added = merge(items, devices)
    except NetlistError as error:
        # A netlist left from an earlier run would be simulated as this one.
        args.output.unlink(missing_ok=True)
        reason = " ".join(str(error).split())
        print(f"merge_fingers.py: {args.input}: {reason}", file=sys.stderr)
        return 1

    before = sum(1 + len(device.merged) for device in devices)
    header = (f"* Generated by layout/merge_fingers.py from {args.input}, "
              f"{before} MOS fingers merged into {len(devices)} devices, "
              f"{added} capacitors added for the fringe of the merged fingers")
    try:
        args.output.write_text("\n".join([header, *lines]) + "\n")
    except OSError as error:
        print(f"merge_fingers.py: cannot write {args.output}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
