import argparse
import re
from collections import defaultdict
from pathlib import Path

# Magic extracts each finger of a multi-finger device as a transistor of its own, so the pair has about
# 1,900 PSP instances and 2,700 capacitors where the schematic has about 200 devices, and a transient
# runs tens of times slower. This writes the same circuit in the schematic's terms: fingers with the same
# gate, bulk, length and channel nets become one device of the finger's width with m set to their count
# and the fingers' mean junction areas, named after the schematic device whose nets it has (xp_xin_xm1
# for Xp/Xin/XM1), and coupling capacitors under a threshold between nets of one half are grounded at both
# ends. Wiring capacitance larger than the threshold, every capacitor between the halves and every one on
# the nets named with --keep is kept as extracted.

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    text = text.lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def parameters(fields):
    values = {}
    for field in fields:
        key, _, value = field.partition("=")
        if not value:
            raise ValueError(f"unparsed parameter {field!r}")
        values[key.lower()] = value
    return values


def key_of(model, drain, gate, source, bulk, length):
    return (model, gate, bulk, round(number(length) * 1e9), tuple(sorted((drain, source))))


# schematic

def read_subcircuits(top_file):
    cells = {}
    pending = [Path(top_file)]
    seen = set()
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        current = None
        for line in path.read_text().splitlines():
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            word = fields[0].lower()
            if word == ".include":
                pending.append(path.parent / fields[1].strip("\"'"))
            elif word == ".subckt":
                current = {"ports": [n.lower() for n in fields[2:]], "lines": []}
                cells[fields[1].lower()] = current
            elif word == ".ends":
                current = None
            elif current is not None:
                current["lines"].append(fields)
    return cells


def schematic_devices(cells, cell, path=(), nets=None):
    nets = nets or {port: port for port in cells[cell]["ports"]}
    for fields in cells[cell]["lines"]:
        if not fields[0].upper().startswith("X"):
            continue
        words = [f for f in fields[1:] if "=" not in f]
        model = words[-1].lower()
        name = fields[0].lower()
        local = [n.lower() for n in words[:-1]]
        mapped = [nets.get(n, "_".join(path + (n,))) for n in local]
        if model in MOS:
            values = parameters([f for f in fields[1:] if "=" in f])
            yield "_".join(path + (name,)), model, mapped, values["l"]
        elif model in cells:
            inner = dict(zip(cells[model]["ports"], mapped))
            yield from schematic_devices(cells, model, path + (name,), inner)


# extraction

# the half of the pair that a net belongs to; a capacitor between the halves can be a differential one
def half(net):
    if net in ("inp", "outp") or net.startswith("xp_"):
        return "p"
    if net in ("inn", "outn") or net.startswith("xn_"):
        return "n"
    return None


# a net's name inside its half: xp_xfb_g3 and xfb_g3 are both xfb_g3
def local(net):
    return net[3:] if net.startswith(("xp_", "xn_")) else net


def reduce(lines, names, threshold, pair, keep=()):
    devices = {}
    order = []
    rest = []
    grounded = defaultdict(float)
    moved = 0
    for line in lines:
        fields = line.split()
        if len(fields) >= 4 and re.fullmatch(r"C\w*", fields[0], re.I):
            first, second = fields[1:3]
            value = number(fields[3])
            apart = pair and {half(first), half(second)} == {"p", "n"}
            kept = bool({local(first), local(second)} & set(keep))
            if value < threshold and "vss" not in (first, second) and not apart and not kept:
                grounded[first] += value
                grounded[second] += value
                moved += 1
                continue
        if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS:
            rest.append(line)
            continue

        drain, gate, source, bulk, model = fields[1:6]
        values = parameters(fields[6:])
        if values.get("pre_layout") != "0" or "m" in values:
            raise ValueError(f"unexpected device line: {line.strip()}")
        # fingers of one device share a width, and dummies of unequal width stay apart
        key = key_of(model, drain, gate, source, bulk, values["l"]) + (round(number(values["w"]) * 1e9),)
        if key not in devices:
            devices[key] = {"drain": drain, "source": source, "length": values["l"], "width": values["w"],
                            "fingers": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
        device = devices[key]

        # a finger drawn the other way round brings its drain area to the merged source
        same = drain == device["drain"]
        device["fingers"] += 1
        device["ad"] += number(values["ad" if same else "as"])
        device["as"] += number(values["as" if same else "ad"])
        device["pd"] += number(values["pd" if same else "ps"])
        device["ps"] += number(values["ps" if same else "pd"])

    # each merged device is written with the schematic's drain first, so that probes read its own v_ds
    # the kit's overlap, charge length and fringe (cfrw / ng) follow pre_layout and ng, so a merged device
    # keeps the fingers' ng=1 and pre_layout=0 and multiplies them with m; junction charge is linear in
    # the areas and perimeters, so their mean over the fingers gives the fingers' sum
    merged = []
    dummies = 0
    for key in order:
        model, gate, bulk, _, _, _ = key
        d = devices[key]
        if key[:5] in names:
            name, drain = names[key[:5]]
            if drain != d["drain"]:
                d["drain"], d["source"] = d["source"], d["drain"]
                d["ad"], d["as"], d["pd"], d["ps"] = d["as"], d["ad"], d["ps"], d["pd"]
        elif d["drain"] == d["source"] == gate == bulk:
            dummies += 1
            name = f"xdummy{dummies}"
        else:
            raise SystemExit(f"extracted {model} {d['drain']} {gate} {d['source']} matches no schematic device")
        n = d["fingers"]
        merged.append(
            f"{name} {d['drain']} {gate} {d['source']} {bulk} {model} "
            f"w={d['width']} l={d['length']} m={n} "
            f"ad={d['ad'] / n * 1e12:.6g}p as={d['as'] / n * 1e12:.6g}p "
            f"pd={d['pd'] / n * 1e6:.6g}u ps={d['ps'] / n * 1e6:.6g}u pre_layout=0\n")
    written = [line.split()[0] for line in merged]
    twice = sorted({name for name in written if written.count(name) > 1})
    if twice:
        raise SystemExit(f"fingers of unequal width in one schematic device: {', '.join(twice)}")
    missing = sorted({name for name, _ in names.values()} - set(written))
    if missing:
        raise SystemExit(f"schematic devices not in the extraction: {', '.join(missing)}")

    to_ground = [f"Cgnd{i} {net} vss {value * 1e15:.5f}f\n" for i, (net, value) in enumerate(sorted(grounded.items()))]
    summary = (f"{sum(d['fingers'] for d in devices.values())} fingers as {len(merged)} devices, "
               f"{moved} coupling capacitors under {threshold * 1e15:g} fF grounded at both ends")
    return rest, merged + to_ground, summary


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted")
    parser.add_argument("schematic", help="the schematic file whose top cell was extracted")
    parser.add_argument("output")
    parser.add_argument("--cell", default="lna")
    parser.add_argument("--threshold", type=float, default=1e-15, help="coupling capacitance grounded, in F")
    parser.add_argument("--keep", nargs="*", default=[], metavar="NET",
                        help="nets of a half, named as inside it, whose coupling capacitors are all kept")
    args = parser.parse_args()

    lines = open(args.extracted).readlines()
    if not any(line.lower().startswith(".ends") for line in lines):
        raise SystemExit(f"{args.extracted}: no .ends, so the extraction is incomplete")

    cells = read_subcircuits(args.schematic)
    if args.cell not in cells:
        raise SystemExit(f"{args.schematic}: no subcircuit {args.cell}")
    # schematic devices on the same nets are one device to the extraction, named after the first
    names = {}
    for name, model, (drain, gate, source, bulk), length in schematic_devices(cells, args.cell):
        names.setdefault(key_of(model, drain, gate, source, bulk, length), (name, drain))

    rest, added, summary = reduce(lines, names, args.threshold, pair=args.cell == "lna", keep=args.keep)
    end = max(i for i, line in enumerate(rest) if line.lower().startswith(".ends"))
    with open(args.output, "w") as out:
        out.write(f"* generated by layout/merge_fingers.py from {args.extracted}: {summary}\n")
        out.writelines(rest[:end] + added + rest[end:])
    print(summary)


if __name__ == "__main__":
    main()
