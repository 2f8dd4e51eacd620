#------------------------------------------------------------------------------
# fingers.py  Parallel fingers of an extracted cell joined
#------------------------------------------------------------------------------
"""python3 -m gruvic.fingers EXTRACTED OUT

Magic extracts one MOS device a finger. This writes the same netlist with the
fingers of each device joined: devices of one model and length that share
their gate and bulk nets and the same pair of source and drain nets become
one device, with widths, junction areas and perimeters summed and ng the
number of fingers drawn. Devices whose four terminals sit on one net are
dropped. Every other line, the wiring capacitance included, is kept as
Magic wrote it.
"""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

MOS = re.compile(r"(?i)^sg13_(lv|hv)_(nmos|pmos)$")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class FingerError(ValueError):
    """The netlist is not one that this script can read."""


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise FingerError(f"not a value: {text!r}")
    return float(match[1]) * SCALE[match[2]]


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict

    @property
    def key(self):
        fixed = tuple(sorted((name, value) for name, value in self.params.items() if name not in (*SUMMED, "ng")))
        return self.model.lower(), self.gate, self.bulk, frozenset((self.drain, self.source)), fixed

    @property
    def dummy(self):
        return len({self.drain, self.gate, self.source, self.bulk}) == 1


def statements(text):
    """Netlist statements with their continuation lines joined."""
    joined = []
    for line in text.split("\n"):
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def device(statement):
    """A MOS device of the kit, or None for any other statement."""
    words = statement.split()
    if len(words) < 6 or words[0][:1] not in "xX" or not MOS.match(words[5]):
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise FingerError(f"{words[0]}: parameter without a value: {word!r}")
        name, value = word.split("=", 1)
        params[name.lower()] = value
    missing = [name for name in SUMMED if name not in params]
    if missing:
        raise FingerError(f"{words[0]}: no {', '.join(missing)}")
    return Device(*words[:6], params)


def joined(fingers):
    """One device for a group of fingers, oriented as the first."""
    first = fingers[0]
    totals = dict.fromkeys(SUMMED, 0.0)
    count = 0
    for finger in fingers:
        same = finger.drain == first.drain
        totals["w"] += number(finger.params["w"])
        totals["ad"] += number(finger.params["ad" if same else "as"])
        totals["as"] += number(finger.params["as" if same else "ad"])
        totals["pd"] += number(finger.params["pd" if same else "ps"])
        totals["ps"] += number(finger.params["ps" if same else "pd"])
        count += int(number(finger.params.get("ng", "1")))
    params = {name: value for name, value in first.params.items() if name not in (*SUMMED, "ng")}
    sized = (f"w={totals['w'] * 1e6:.6g}u l={params.pop('l')} ng={count} "
             f"ad={totals['ad'] * 1e12:.6g}p as={totals['as'] * 1e12:.6g}p "
             f"pd={totals['pd'] * 1e6:.6g}u ps={totals['ps'] * 1e6:.6g}u")
    rest = " ".join(f"{name}={value}" for name, value in params.items())
    return f"{first.name} {first.drain} {first.gate} {first.source} {first.bulk} {first.model} {sized} {rest}".rstrip()


def merge(text):
    """The netlist with parallel fingers joined and shorted dummies dropped;
    also the device counts before and after."""
    groups, order, before = {}, [], 0
    for line in statements(text):
        found = device(line)
        if found is None:
            order.append(line)
            continue
        before += 1
        if "l" not in found.params:
            raise FingerError(f"{found.name}: no l")
        if found.dummy:
            continue
        if found.key not in groups:
            groups[found.key] = []
            order.append(found.key)
        groups[found.key].append(found)
    if not groups:
        raise FingerError("no MOS device of the kit in the netlist")
    out = [joined(groups[item]) if isinstance(item, tuple) else item for item in order]
    return "\n".join(out), before, len(groups)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m gruvic.fingers EXTRACTED OUT", file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    try:
        text, before, after = merge(source.read_text())
    except (OSError, FingerError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    first, _, rest = text.partition("\n")
    if not first.startswith("*"):
        raise SystemExit(f"error: {source} does not begin with a title comment")
    note = f"* parallel fingers joined by gruvic/fingers.py from {source}: {before} MOS devices to {after}"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join([first, note, rest]))
    print(f"{target}: {before} MOS devices to {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
