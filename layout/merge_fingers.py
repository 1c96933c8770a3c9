"""Magic's extraction of the divider with the parallel fingers of each MOS device merged into one instance

Magic writes every finger of a multi-finger device as a device of its own, which nearly triples the MOS
count of the divider and the loop's CPU time with it. Fingers that share gate, bulk, model and length
and join the same two nodes are one device: they become one instance with the summed width, ng equal to
the number of fingers, and the junction areas and perimeters summed on the node that each sits on. Every
capacitor, resistor and MIM passes through unchanged, so the wire capacitance is all Magic's.
"""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([fpnum]?)$")


def value(text):
    """A SPICE number with an optional f, p, n, u or m suffix"""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_mos(line):
    """Name, nodes (d, g, s, b), model and parameters of one MOS instance line"""
    words = line.split()
    if len(words) < 6 or words[5] not in MOS_MODELS:
        raise ValueError(f"not a MOS instance: {line!r}")
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise ValueError(f"parameter without a value in {line!r}")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise ValueError(f"{words[0]} has no {key}")
    return words[0], words[1:5], words[5], params


def merge(lines):
    """The netlist's lines with each group of parallel fingers written as one instance"""
    out, groups, order = [], {}, []
    inside = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = True
        if inside and words and words[0].lower() == ".ends":
            fold_dummies(groups, order)
            for key in order:
                out.append(write(**groups[key]))
            order.clear()
            groups.clear()
            inside = False
        if inside and len(words) > 5 and words[0][:1] in "xX" and words[5] in MOS_MODELS:
            name, (drain, gate, source, bulk), model, params = parse_mos(line)
            extra = {k: v for k, v in params.items() if k not in ("w", "l", "ad", "as", "pd", "ps", "ng", "m")}
            if params.get("m", "1") != "1":
                raise ValueError(f"line {number}: {name} has a multiplier, which this merge does not take")
            low, high = sorted((drain, source))
            key = (model, gate, bulk, low, high, params["l"], tuple(sorted(extra.items())))
            fingers = int(params.get("ng", "1"))
            # areas by the end of the merged device that each terminal joins; a tied-off dummy, with its
            # drain on its source, keeps its drain's area on one end and its source's on the other
            drain_end = "low" if drain == low else "high"
            source_end = "high" if drain_end == "low" else "low"
            areas = {drain_end: [value(params["ad"]), value(params["pd"])],
                     source_end: [value(params["as"]), value(params["ps"])]}
            if key not in groups:
                groups[key] = dict(name=name, model=model, gate=gate, bulk=bulk, low=low, high=high,
                                   length=params["l"], extra=extra, width=0.0, fingers=0,
                                   areas=dict(low=[0.0, 0.0], high=[0.0, 0.0]))
                order.append(key)
            group = groups[key]
            group["width"] += value(params["w"])
            group["fingers"] += fingers
            for end, (area, perimeter) in areas.items():
                group["areas"][end][0] += area
                group["areas"][end][1] += perimeter
            continue
        out.append(line)
    if inside:
        raise ValueError("the netlist ends inside a subcircuit")
    return out


def fold_dummies(groups, order):
    """Fold each tied-off dummy, with gate, drain and source on one node, into a device on that node.

    Such a device carries no current and no charge between its own terminals; what it adds to its
    node is its junctions, whose area and perimeter go onto the end of a device of the same model and
    bulk that sits on the node. Its gate-to-bulk overlap, well under a femtofarad for the two 2 um
    fingers at the ends of a pair, is left out. Written as a device of its own, it changed the path of
    the operating point at ss, which then came out with the bias and oscillator in another state."""
    for key in [key for key in order if groups[key]["low"] == groups[key]["high"] == groups[key]["gate"]]:
        dummy = groups[key]
        node = dummy["low"]
        hosts = [other for other in order if other != key and groups[other]["low"] != groups[other]["high"]
                 and node in (groups[other]["low"], groups[other]["high"])
                 and groups[other]["model"] == dummy["model"] and groups[other]["bulk"] == dummy["bulk"]]
        if not hosts:
            raise ValueError(f"{dummy['name']} is a tied-off dummy on {node}, and no device of its model "
                             "and bulk sits on that node to take its junctions")
        host = groups[hosts[0]]
        end = "low" if host["low"] == node else "high"
        for part in ("low", "high"):
            host["areas"][end][0] += dummy["areas"][part][0]
            host["areas"][end][1] += dummy["areas"][part][1]
        order.remove(key)
        del groups[key]


def write(name, model, gate, bulk, low, high, length, extra, width, fingers, areas):
    """One merged instance, with low as its drain and high as its source"""
    params = [f"w={width * 1e6:.6g}u", f"l={length}", f"ng={fingers}",
              f"ad={areas['low'][0] * 1e12:.6g}p", f"pd={areas['low'][1] * 1e6:.6g}u",
              f"as={areas['high'][0] * 1e12:.6g}p", f"ps={areas['high'][1] * 1e6:.6g}u",
              *(f"{key}={text}" for key, text in extra.items())]
    return " ".join([name, low, gate, high, bulk, model, *params])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", help="Magic's extraction, as signoff extract writes it")
    parser.add_argument("out")
    args = parser.parse_args()
    source = Path(args.source)
    try:
        if not source.is_file():
            raise ValueError(f"missing extraction {source}")
        lines = source.read_text().splitlines()
        merged = merge(lines)
    except ValueError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    before = sum(1 for line in lines if len(line.split()) > 5 and line.split()[5] in MOS_MODELS)
    after = sum(1 for line in merged if len(line.split()) > 5 and line.split()[5] in MOS_MODELS)
    if before == 0:
        print(f"merge_fingers: {source} holds no MOS device", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("* written by layout/merge_fingers.py from " + str(source) + "\n"
                              + "\n".join(merged) + "\n")
    print(f"merge_fingers: {before} fingers into {after} devices, in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
