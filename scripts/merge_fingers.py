"""Merges the parallel fingers of each transistor in a Magic netlist into one multi-finger device.

Magic writes every finger of a multi-finger layout as its own device, which makes a whole-ring
transient about nine times slower than the schematic. Fingers that share gate, bulk, length and the
same pair of source and drain nets become one device with their widths, junction areas and perimeters
summed and ng set to their count. Everything else, the wiring capacitance included, is copied as it is.

usage: merge_fingers.py MAGIC_NETLIST MERGED_NETLIST
"""
import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def number(text):
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not found:
        raise SystemExit(f"merge_fingers: cannot read the value '{text}'")
    return float(found.group(1)) * SCALE[found.group(2)]


def main(source, target):
    lines = open(source).read().splitlines()
    if not any(line.startswith(".subckt") for line in lines) or not any(line.startswith(".ends") for line in lines):
        raise SystemExit(f"merge_fingers: {source} holds no subcircuit")
    kept, groups = [], {}
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and words[5] in MOS:
            drain, gate, source_net, bulk, model = words[1:6]
            params = dict(word.split("=", 1) for word in words[6:])
            for key in ("w", "l", "ad", "as", "pd", "ps"):
                if key not in params:
                    raise SystemExit(f"merge_fingers: {words[0]} has no {key}")
            if params.get("ng", "1") not in ("1", "1.0"):
                raise SystemExit(f"merge_fingers: {words[0]} is already multi-finger")
            first, second = sorted((drain, source_net))
            key = (model, first, gate, second, bulk, params["l"])
            if key not in groups:
                groups[key] = {"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "ng": 0, "rest": {}}
                kept.append(key)
            group = groups[key]
            own, other = ("ad", "as") if drain == first else ("as", "ad")
            own_p, other_p = ("pd", "ps") if drain == first else ("ps", "pd")
            group["w"] += number(params["w"])
            group["ad"] += number(params[own])
            group["as"] += number(params[other])
            group["pd"] += number(params[own_p])
            group["ps"] += number(params[other_p])
            group["ng"] += 1
            group["rest"] = {k: v for k, v in params.items() if k not in ("w", "l", "ad", "as", "pd", "ps", "ng")}
        else:
            kept.append(line)

    out = []
    for item in kept:
        if isinstance(item, tuple):
            model, first, gate, second, bulk, length = item
            group = groups[item]
            rest = " ".join(f"{k}={v}" for k, v in group["rest"].items())
            out.append(f"XM{len(out)} {first} {gate} {second} {bulk} {model} w={group['w']:.6g} l={length} "
                       f"ng={group['ng']} ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} "
                       f"ps={group['ps']:.6g} {rest}".rstrip())
        else:
            out.append(item)
    summary = f"{sum(g['ng'] for g in groups.values())} fingers into {len(groups)} devices"
    out.insert(1, f"* fingers merged by scripts/merge_fingers.py: {summary}")
    open(target, "w").write("\n".join(out) + "\n")
    print(f"merge_fingers: {summary}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
