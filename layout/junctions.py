"""Junction areas of a merged extraction summed over each device's fingers (usage: MERGED FINGERS)."""

import collections
import sys

JUNCTION = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def device(line):
    fields = line.split()
    if len(fields) < 6 or not fields[0].startswith("X"):
        return None
    params = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
    if "ad" not in params:
        return None
    return {"name": fields[0], "d": fields[1], "g": fields[2], "s": fields[3], "b": fields[4],
            "model": fields[5], "params": params}


def key(dev):
    p = dev["params"]
    return dev["g"], dev["b"], dev["model"], p["w"], p["l"], frozenset((dev["d"], dev["s"]))


def net_totals(devices):
    totals = collections.defaultdict(float)
    for dev in devices:
        count = float(dev["params"].get("M", "1"))
        for terminal, area, perimeter in (("d", "ad", "pd"), ("s", "as", "ps")):
            totals[(dev[terminal], "area")] += count * float(dev["params"][area])
            totals[(dev[terminal], "perimeter")] += count * float(dev["params"][perimeter])
    return totals


def merge(merged_lines, finger_lines):
    fingers = collections.defaultdict(list)
    finger_devices = []
    for line in finger_lines:
        dev = device(line)
        if dev:
            fingers[key(dev)].append(dev)
            finger_devices.append(dev)

    out, merged_devices = [], []
    for line in merged_lines:
        dev = device(line)
        if dev is None:
            out.append(line)
            continue
        count = int(dev["params"].get("M", "1"))
        group = fingers.pop(key(dev), [])
        if len(group) != count:
            raise MergeError(f"{dev['name']}: M={count} but {len(group)} fingers match it")
        sums = dict.fromkeys(JUNCTION, 0.0)
        for finger in group:
            p = finger["params"]
            if dev["d"] == dev["s"]:
                # both ends on one net: half the total each
                for area in (("ad", "as"), ("pd", "ps")):
                    share = (float(p[area[0]]) + float(p[area[1]])) / 2
                    sums[area[0]] += share
                    sums[area[1]] += share
            elif finger["d"] == dev["d"]:
                for name in JUNCTION:
                    sums[name] += float(p[name])
            else:
                sums["ad"] += float(p["as"])
                sums["as"] += float(p["ad"])
                sums["pd"] += float(p["ps"])
                sums["ps"] += float(p["pd"])
        for name in JUNCTION:
            dev["params"][name] = f"{sums[name] / count:.6g}"
        merged_devices.append(dev)
        fields = line.split()[:6] + [f"{name}={value}" for name, value in dev["params"].items()]
        out.append(" ".join(fields) + "\n")
    if fingers:
        left = sum(len(group) for group in fingers.values())
        raise MergeError(f"{left} fingers belong to no merged device")

    before, after = net_totals(finger_devices), net_totals(merged_devices)
    for item in set(before) | set(after):
        if abs(before[item] - after[item]) > 1e-6 * max(1.0, abs(before[item])):
            raise MergeError(f"net {item[0]}: {item[1]} {after[item]:.4f} merged against {before[item]:.4f}")
    return out


# Magic's merged netlist gives each device one finger's ad/as/pd/ps with M = N, so a simulator counts
# that finger's diffusion N times, where neighbouring fingers share theirs. Each merged device gets the
# sum over its fingers divided by M; every net's totals must then equal the unmerged netlist's.
def main(argv):
    if len(argv) != 3:
        print("usage: python3 layout/junctions.py MERGED FINGERS > OUT", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as merged, open(argv[2]) as fingers:
            sys.stdout.writelines(merge(merged.readlines(), fingers.readlines()))
    except (OSError, MergeError, KeyError, ValueError) as err:
        print(f"junctions: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
