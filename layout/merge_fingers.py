# ==========================================================================
# merge_fingers.py  extracted fingers back into multi-finger devices
# ==========================================================================

import re
import sys
from pathlib import Path

# Magic extracts each finger of a kit device as a transistor of its own. The
# fingers of one schematic device share their nets, length and finger width,
# and are written back as one device with ng fingers and the junctions of
# all of them, so that each gets one mismatch draw as in the schematic and
# the sensitivity bench perturbs it once. Every capacitor is kept.

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)")
JUNCTIONS = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise MergeError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(text):
    """The netlist text with parallel fingers of equal size as one device."""
    out, groups = [], {}
    for line in text.split("\n"):
        words = line.split()
        if not (words and words[0][0] in "Xx" and len(words) > 5 and words[5].startswith("sg13_")):
            out.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        params = dict(word.split("=", 1) for word in words[6:])
        if "ng" in params or "m" in params:
            raise MergeError(f"{words[0]} already has ng or m")
        missing = [name for name in ("w", "l", *JUNCTIONS) if name not in params]
        if missing:
            raise MergeError(f"{words[0]} has no {', '.join(missing)}")
        key = (frozenset((drain, source)), gate, bulk, model, params["l"], params["w"])
        if key not in groups:
            groups[key] = dict(name=words[0], drain=drain, gate=gate, source=source, bulk=bulk, model=model,
                               params=params, count=0, sums=dict.fromkeys(JUNCTIONS, 0.0))
            out.append(key)
        group = groups[key]
        swapped = drain != group["drain"]
        for name in JUNCTIONS:
            other = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name] if swapped else name
            group["sums"][name] += value(params[other])
        group["count"] += 1

    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        group = groups[item]
        params, sums, count = group["params"], group["sums"], group["count"]
        rest = " ".join(f"{name}={text}" for name, text in params.items() if name not in ("w", "l", *JUNCTIONS))
        lines.append(f"{group['name']} {group['drain']} {group['gate']} {group['source']} {group['bulk']} {group['model']} "
                     f"w={value(params['w']) * count * 1e6:.6g}u l={params['l']} ng={count} "
                     f"ad={sums['ad'] * 1e12:.6g}p as={sums['as'] * 1e12:.6g}p "
                     f"pd={sums['pd'] * 1e6:.6g}u ps={sums['ps'] * 1e6:.6g}u {rest}".rstrip())
    return "\n".join(lines)


def main(source, target):
    text = Path(source).read_text()
    first, _, rest = text.partition("\n")
    header = f"{first}, fingers merged by layout/merge_fingers.py"
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(header + "\n" + merge(rest))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py MAGIC_NETLIST MERGED_NETLIST")
    try:
        main(*sys.argv[1:])
    except (MergeError, OSError) as error:
        sys.exit(f"merge_fingers: {error}")
