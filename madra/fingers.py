"""Merges the parallel fingers of an extracted netlist into one device each, for simulation.

Magic writes every finger of a multi-finger transistor as a device of its own. Fingers with the
same model, gate, bulk, width and length between the same two nets are one transistor: they
become one instance with m= and mult= of their count (m multiplies the device, mult sizes the
kit's mismatch draw for the whole set) and with the junction areas and perimeters of every finger
on each net shared out among them. Everything else passes through unchanged.

    python3 -m madra.fingers EXTRACTED MERGED
"""

import sys
from dataclasses import dataclass, field
from pathlib import Path

JUNCTIONS = ("ad", "as", "pd", "ps")


@dataclass
class Group:
    words: list
    params: dict
    count: int = 0
    area: dict = field(default_factory=dict)
    perimeter: dict = field(default_factory=dict)


def transistor(words):
    """(model index, parameters) of a kit MOSFET instance line, or None for any other line."""
    if not words or words[0][0] not in "Xx":
        return None
    models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
    if not models or "fet" not in words[models[0]]:
        return None
    index = models[0]
    if index != 5:
        raise ValueError(f"a transistor needs four nets before its model: {' '.join(words)}")
    params = {}
    for word in words[index + 1:]:
        name, equals, number = word.partition("=")
        if not equals:
            raise ValueError(f"unreadable parameter {word!r} in: {' '.join(words)}")
        params[name.lower()] = number
    for needed in ("w", "l"):
        if needed not in params:
            raise ValueError(f"a transistor without {needed}: {' '.join(words)}")
    if "m" in params or "mult" in params:
        raise ValueError(f"an extracted transistor already carries a multiplier: {' '.join(words)}")
    return index, params


def merge(lines):
    """The netlist's lines with the parallel fingers of each transistor merged."""
    output, groups = [], {}
    for line in lines:
        words = line.split()
        found = transistor(words)
        if found is None:
            output.append(line)
            continue
        index, params = found
        drain, gate, source, bulk = words[1:5]
        key = (words[index].lower(), gate, bulk, tuple(sorted((drain, source))), float(params["w"]), float(params["l"]))
        if key not in groups:
            groups[key] = Group(words[:index + 1], params)
            output.append(key)
        group = groups[key]
        group.count += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group.area[net] = group.area.get(net, 0.0) + float(params.get(area, 0))
            group.perimeter[net] = group.perimeter.get(net, 0.0) + float(params.get(perimeter, 0))

    merged = []
    for item in output:
        if isinstance(item, str):
            merged.append(item)
            continue
        group = groups[item]
        drain, source = group.words[1], group.words[3]
        params = dict(group.params)
        for area, perimeter, net in (("ad", "pd", drain), ("as", "ps", source)):
            # a finger whose drain and source are one net shares that net's total between both
            share = 2 if drain == source else 1
            params[area] = f"{group.area[net] / group.count / share:.6g}"
            params[perimeter] = f"{group.perimeter[net] / group.count / share:.6g}"
        if group.count > 1:
            params["m"] = params["mult"] = str(group.count)
        merged.append(" ".join(group.words + [f"{name}={number}" for name, number in params.items()]))
    return merged


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m madra.fingers EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = (Path(path) for path in argv)
    try:
        lines = merge(source.read_text().splitlines())
    except (OSError, ValueError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    target.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
