# ============================================================================
# merge.py  --  parallel fingers of an extracted netlist merged
# ============================================================================
"""Writes Magic's extracted netlist again with each set of parallel fingers as one device.

    python layout/merge.py build/extracted/core.spice build/extracted/core_merged.spice
    python layout/merge.py IN OUT --scale body1=XL,FL,t1* --scale body2=XR,FR,t2*

Fingers in parallel (same model, gate, bulk, length and finger width, and the
same pair of source and drain nets in either order) become one instance of
the summed width with nf set to the finger count, as the schematic draws
them. Never m copies: those would share one mismatch draw. A coupling
capacitor under COUPLING_FLOOR is moved to ground at both of its nets, and
each net's capacitors to ground become one, so every net keeps at least the
capacitance that Magic gave it. Every resistor and net is kept. The output
is generated.

With --scale PARAM=NAME,..., every poly resistor that touches a net whose
name (before Magic's __ piece suffix) is one of the names, or starts with a
name that ends in * (t1* for t10 to t16), gets l={L*PARAM},
and the subcircuit takes PARAM=1: the schematic's length parameters survive
extraction. A resistor that no --scale claims, or that two claim, fails.
"""

import collections
import pathlib
import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
POLY = "sky130_fd_pr__res_generic_po"
DEVICE = re.compile(r"sky130_fd_pr__\w+")
CAPACITOR = re.compile(r"C\w*")
GROUND = "VSS"
# Under 1 fF a coupling moves an integrator step by under 0.03 mV in 47 mV,
# and the 1,063 such capacitors of the core cost a fifth of a transient
COUPLING_FLOOR = 1e-15
# where the capacitors to ground go in the output
GROUNDED = object()
SIZES = ("w", "l", "nf", "ad", "as", "pd", "ps")
# Sums over fingers; w and nf are summed too
AREAS = ("ad", "as", "pd", "ps")


class MergeError(RuntimeError):
    """An extracted netlist that cannot be read."""


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


def number(text):
    """A SPICE number, with its scale suffix (Magic writes ps=1.19136k)."""
    found = NUMBER.fullmatch(text)
    if not found:
        raise ValueError(f"not a number: '{text}'")
    value = float(found[1])
    return value * SCALE[found[2].lower()] if found[2] else value


def parse_device(line):
    """Name, four nets, model and sizes of one MOS line; None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0][:1] in "Xx" or not MOS.fullmatch(words[5]):
        return None
    sizes = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise MergeError(f"unreadable size '{word}' in: {line.strip()}")
        try:
            sizes[key.lower()] = number(value)
        except ValueError:
            raise MergeError(f"unreadable size '{word}' in: {line.strip()}") from None
    for key in ("w", "l"):
        if key not in sizes:
            raise MergeError(f"no {key} in: {line.strip()}")
    sizes.setdefault("nf", 1.0)
    for key in AREAS:
        sizes.setdefault(key, 0.0)
    return {"name": words[0], "nets": words[1:5], "model": words[5], "sizes": sizes}


def parse_capacitor(line):
    """Name, two nets and value of a capacitor line; None for any other line."""
    words = line.split()
    if not words or not CAPACITOR.fullmatch(words[0]):
        return None
    if len(words) != 4:
        raise MergeError(f"unreadable capacitor: {line.strip()}")
    try:
        value = number(words[3])
    except ValueError:
        raise MergeError(f"unreadable capacitor: {line.strip()}") from None
    if not value >= 0:
        raise MergeError(f"negative capacitor: {line.strip()}")
    return words[0], words[1], words[2], value


def key_of(device):
    drain, gate, source, bulk = device["nets"]
    sizes = device["sizes"]
    finger = round(sizes["w"] / sizes["nf"], 6)
    return (device["model"], gate, bulk, frozenset((drain, source)), round(sizes["l"], 6), finger)


def merged_line(devices):
    first = devices[0]
    drain, gate, source, bulk = first["nets"]
    total = dict.fromkeys(SIZES, 0.0)
    total["l"] = first["sizes"]["l"]
    for device in devices:
        sizes = device["sizes"]
        # a finger turned round has its drain where the first has its source
        turned = device["nets"][0] != drain
        total["w"] += sizes["w"]
        total["nf"] += sizes["nf"]
        total["ad"] += sizes["as" if turned else "ad"]
        total["as"] += sizes["ad" if turned else "as"]
        total["pd"] += sizes["ps" if turned else "pd"]
        total["ps"] += sizes["pd" if turned else "ps"]
    sizes = " ".join(f"{key}={total[key]:.6g}" for key in SIZES)
    return f"{first['name']} {drain} {gate} {source} {bulk} {first['model']} {sizes}"


def merge(text):
    """The netlist text with parallel fingers merged; (text, fingers in, devices out)."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt line")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise MergeError("no .ends line")
    if any(line.startswith("+") for line in lines):
        raise MergeError("continuation lines are not expected in Magic's netlist")

    groups = collections.OrderedDict()
    grounded = collections.OrderedDict()
    kept = []
    for line in lines:
        capacitor = parse_capacitor(line)
        if capacitor is not None:
            name, first, second, value = capacitor
            if GROUND in (first, second) or value < COUPLING_FLOOR:
                if not grounded:
                    kept.append(GROUNDED)
                for net in (first, second):
                    if net != GROUND:
                        grounded[net] = grounded.get(net, 0.0) + value
            else:
                kept.append(line)
            continue
        device = parse_device(line)
        if device is None:
            kept.append(line)
            continue
        key = key_of(device)
        if key not in groups:
            groups[key] = []
            kept.append(key)
        groups[key].append(device)
    if not groups and not any(isinstance(item, str) and item[:1] in "Xx" and DEVICE.search(item) for item in kept):
        raise MergeError("no device found")
    ground = [f"Cg{index} {net} {GROUND} {value:.6g}" for index, (net, value) in enumerate(grounded.items())]
    out = []
    for item in kept:
        if isinstance(item, tuple):
            out.append(merged_line(groups[item]))
        elif item is GROUNDED:
            out.extend(ground)
        else:
            out.append(item)
    fingers = sum(len(devices) for devices in groups.values())
    return "\n".join(out) + "\n", fingers, len(groups)


def base_name(net):
    return net.split("__", 1)[0]


def claims(name, net):
    """A --scale name claims a net by its whole name, or a name ending in * by its start."""
    base = base_name(net)
    return base.startswith(name[:-1]) if name.endswith("*") else base == name


def scale_lengths(text, scales):
    """Poly resistor lengths as expressions of their --scale parameter; scales = {param: [names]}."""
    if not scales:
        return text
    out = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            line += "".join(f" {param}=1" for param in scales)
        elif len(words) >= 4 and words[0][:1] in "Xx" and words[3] == POLY:
            owners = [param for param, names in scales.items()
                      if any(claims(name, net) for name in names for net in words[1:3])]
            if len(owners) != 1:
                raise MergeError(f"{len(owners)} --scale parameters claim: {line.strip()}")
            sizes = []
            for word in words[4:]:
                key, _, value = word.partition("=")
                if key.lower() == "l":
                    try:
                        word = f"l={{{number(value):.6g}*{owners[0]}}}"
                    except ValueError:
                        raise MergeError(f"unreadable size '{word}' in: {line.strip()}") from None
                sizes.append(word)
            if not any(word.startswith("l={") for word in sizes):
                raise MergeError(f"no l in: {line.strip()}")
            line = " ".join(words[:4] + sizes)
        out.append(line)
    return "\n".join(out) + "\n"


def parse_scales(words):
    scales = {}
    for word in words:
        param, equals, names = word.partition("=")
        if not equals or not param.isidentifier() or not names:
            raise MergeError(f"unreadable --scale '{word}'")
        scales[param] = names.split(",")
    return scales


def main(argv):
    args, scale_words = [], []
    words = iter(argv[1:])
    for word in words:
        if word == "--scale":
            scale_words.append(next(words, ""))
        else:
            args.append(word)
    if len(args) != 2:
        print("usage: merge.py EXTRACTED MERGED [--scale PARAM=NAME,...]...", file=sys.stderr)
        return 2
    source, target = map(pathlib.Path, args)
    try:
        text, fingers, devices = merge(source.read_text())
        text = scale_lengths(text, parse_scales(scale_words))
    except (OSError, MergeError) as error:
        print(f"merge failed: {error}", file=sys.stderr)
        return 1
    banner = f"* Generated by layout/merge.py from {source.name}: {fingers} MOS fingers as {devices} devices\n"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(banner + text)
    print(f"{target}: {fingers} MOS fingers as {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
