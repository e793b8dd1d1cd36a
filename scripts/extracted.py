#!/usr/bin/env python3
import re
import sys
from pathlib import Path

from budget import joined_lines

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos"}
NPN_MODEL = "npn13g2"
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}

USAGE = "usage: extracted.py EXTRACTED.spice OUT.spice"


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def parameters(words, line):
    found = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"expected name=value after the model: {line}")
        name, value = word.split("=", 1)
        found[name.lower()] = value
    return found


# fingers of one device share all four nets, so they are one device of the summed width,
# as the schematic draws it; source and drain may face either way
def merge(lines):
    out = []
    groups = {}
    counts = {"fingers": 0, "devices": 0, "dummies": 0, "npn": 0, "other": 0}
    for line in lines:
        words = line.split()
        if not words or not words[0].lower().startswith("x") or len(words) < 6:
            out.append(line)
            continue
        model = words[5].lower()
        if model == NPN_MODEL:
            if re.search(r"\bselft=", line, re.IGNORECASE):
                raise NetlistError(f"npn13G2 already sets selft: {line}")
            out.append(f"{line} selft=0")
            counts["npn"] += 1
            continue
        if model not in MOS_MODELS:
            out.append(line)
            counts["other"] += 1
            continue

        drain, gate, source, bulk = words[1:5]
        if len({drain, gate, source, bulk}) == 1:
            counts["dummies"] += 1
            continue
        found = parameters(words[6:], line)
        for name in ("w", "l"):
            if name not in found:
                raise NetlistError(f"no {name}= on a MOS: {line}")
        fixed = tuple(sorted((name, value) for name, value in found.items()
                             if name not in SUMMED and name != "ng"))
        key = (model, gate, bulk, tuple(sorted((drain, source))), fixed)
        counts["fingers"] += 1
        if key not in groups:
            groups[key] = {"nets": (drain, gate, source, bulk), "sums": dict.fromkeys(SUMMED, 0.0),
                           "ng": 0, "fixed": fixed, "index": len(out)}
            out.append(None)
        group = groups[key]
        for name in SUMMED:
            group["sums"][name] += number(found.get(name, "0"))
        group["ng"] += int(number(found.get("ng", "1")))

    for index, (key, group) in enumerate(groups.items()):
        sums = " ".join(f"{name}={group['sums'][name]:.6g}" for name in SUMMED)
        fixed = " ".join(f"{name}={value}" for name, value in group["fixed"])
        out[group["index"]] = (f"XM{index} {' '.join(group['nets'])} {key[0]} {sums} "
                               f"ng={group['ng']} {fixed}").rstrip()
    counts["devices"] = len(groups)
    return out, counts


def main(argv):
    if len(argv) != 2:
        print(USAGE, file=sys.stderr)
        return 2
    source, target = (Path(name) for name in argv)
    try:
        text = source.read_text()
    except OSError as error:
        print(f"extracted.py: cannot read {source} ({error.strerror})", file=sys.stderr)
        return 2
    try:
        lines, counts = merge(joined_lines(text))
    except NetlistError as error:
        print(f"extracted.py: {source}: {error}", file=sys.stderr)
        return 1
    if not any(counts[kind] for kind in ("fingers", "npn", "other")):
        print(f"extracted.py: {source}: no device", file=sys.stderr)
        return 1
    target.write_text("\n".join(lines) + "\n")
    print(f"extracted.py: {target}: {counts['fingers']} MOS fingers as {counts['devices']} "
          f"devices, {counts['dummies']} dummies with one net dropped, selft=0 on "
          f"{counts['npn']} npn13G2, {counts['other']} other devices as they are")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
