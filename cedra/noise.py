import math
import re
from dataclasses import dataclass
from pathlib import Path

from cedra.waveform import DataError

# BLOCKS BY INSTANCE PATH
BLOCKS = (
    ("CSA amplifier", "xchannel.xcsa.xamp"),
    ("feedback network", "xchannel.xcsa.xfb"),
    ("shaper amplifier", "xchannel.xshaper.xamp"),
    ("shaper network", "xchannel.xshaper.xnet"),
    ("trim DAC", "xchannel.xdac"),
    ("bias", "xchannel.xbias"),
    ("discriminator", "xchannel.xdisc"),
)
OTHER = "anything else"
TRIM_DAC = "trim DAC"

TOTAL = "onoise_total"
SUM_TOLERANCE = 0.01
PART_TOLERANCE = 0.01
LINE = re.compile(r"^(\S+) = (\S+)$")


@dataclass(frozen=True)
class NoiseRecord:
    path: Path
    total: float
    powers: dict

    def share_pct(self, power):
        return power / self.total**2 * 100


def instance(element):
    # ngspice names an element inside subcircuits as letter.x1.x2.name, so the instance that holds it is
    # x1.x2. Every device of our cells is a kit subcircuit, so that instance is the device as drawn. A
    # plain element placed directly in one of our cells would be counted under that cell instead.
    parts = element.split(".")
    if len(parts) < 3:
        return element
    return ".".join(parts[1:-1])


def block(path):
    for name, prefix in BLOCKS:
        if path == prefix or path.startswith(prefix + "."):
            return name
    return OTHER


def read_devices(path):
    path = Path(path)
    values = _read_entries(path)
    if TOTAL not in values:
        raise DataError(f"{path}: no {TOTAL}")
    total = values.pop(TOTAL)
    if not total > 0:
        raise DataError(f"{path}: {TOTAL} is {total:g}, not positive")

    # DEVICES AND THEIR PARTS
    # A device's entry is onoise_total.NAME for a MOSFET and onoise_total_NAME for a resistor, and its
    # parts (thermal, flicker, gate and body resistances) add one more word after a dot or an underscore.
    elements = {}
    parts = {}
    for name, value in values.items():
        owner = _owner(name, values)
        if owner is None:
            elements[name[len(TOTAL) + 1:]] = value
        else:
            parts.setdefault(owner, []).append(value)
    if not elements:
        raise DataError(f"{path}: no device entry beside {TOTAL} (was the noise command given its last argument of 1?)")
    for owner, values_of_parts in parts.items():
        device = values[owner] ** 2
        summed = sum(value**2 for value in values_of_parts)
        if abs(summed - device) > PART_TOLERANCE * max(device, 1e-9 * total**2):
            raise DataError(f"{path}: the parts of {owner} give {math.sqrt(summed):.6g} V against its {values[owner]:.6g} V")

    # SUM OVER THE DEVICES
    powers = {}
    for element, value in elements.items():
        device = instance(element)
        powers[device] = powers.get(device, 0.0) + value**2
    summed = sum(powers.values())
    if abs(summed / total**2 - 1) > SUM_TOLERANCE:
        raise DataError(f"{path}: the devices add up to {summed / total**2 * 100:.3f} % of the output noise power, not 100 % within {SUM_TOLERANCE * 100:g} %")
    return NoiseRecord(path, total, powers)


def block_shares(record):
    shares = {name: 0.0 for name, _ in BLOCKS}
    shares[OTHER] = 0.0
    for device, power in record.powers.items():
        shares[block(device)] += record.share_pct(power)
    return shares


def leading_devices(record, count):
    ranked = sorted(record.powers.items(), key=lambda item: (-item[1], item[0]))
    return [(device, record.share_pct(power)) for device, power in ranked[:count]]


def _read_entries(path):
    if not path.is_file():
        raise DataError(f"{path}: missing (did the simulation run?)")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise DataError(f"{path}: not a text file") from None
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise DataError(f"{path}: line {number} is not 'name = value': {line.strip()[:80]}")
        name, word = match.groups()
        if not name.startswith(("inoise_total", "onoise_total")):
            raise DataError(f"{path}: line {number} names '{name}', not a noise total")
        if not name.startswith(TOTAL):
            continue
        if name != TOTAL and name[len(TOTAL)] not in "._":
            raise DataError(f"{path}: line {number} names '{name}', not a noise total")
        try:
            value = float(word)
        except ValueError:
            raise DataError(f"{path}: line {number} is not numeric: {line.strip()[:80]}") from None
        if not math.isfinite(value) or value < 0:
            raise DataError(f"{path}: line {number} gives {name} as {word}, not a finite rms voltage")
        if name in values:
            raise DataError(f"{path}: {name} is given twice")
        values[name] = value
    if not values:
        raise DataError(f"{path}: no {TOTAL} entries")
    return values


def _owner(name, values):
    if name == TOTAL:
        return None
    cut = max(name.rfind("."), name.rfind("_"))
    owner = name[:cut]
    if cut > len(TOTAL) and owner in values:
        return owner
    return None
