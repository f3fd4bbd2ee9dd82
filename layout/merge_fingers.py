"""Reduces Magic's extracted netlist of a drawn block for simulation (make extract).

    python3 layout/merge_fingers.py IN.spice OUT.spice

Magic extracts every gate finger as its own transistor: the core's eight switches come out
as 64 fingers of 10 um, and its dummies as shorted devices. Simulated that way, the whole IP
runs about 1.7 times slower. This script writes the same circuit with:
- the fingers of each transistor merged into one device: the same model, gate, bulk and L,
  and the same pair of drain and source nets in either orientation; w is the sum, nf the
  count, and ad, as, pd, ps the sums (a finger drawn the other way round gives its as to
  the merged device's ad). One multi-finger device of the kit's model is what the schematic
  uses, and its mismatch draw scales with the total area as the fingers' draws do together.
- devices whose terminals sit on one net dropped (the shorted dummies: a transistor's drain,
  gate and source, a resistor's two ends; LVS drops them too);
- resistors kept unit by unit (each load unit keeps its own mismatch draw), and every
  capacitor kept as it is.
The output is the netlist that the sign-off configurations name as the core's 'extracted'
netlist; signoff checks that it matches the schematic and holds Magic's capacitance.
Generated file: build/extracted/, never committed. Any line it can't read fails the script.
"""

import sys


class NetlistError(Exception):
    """A missing or unreadable netlist: nothing is written."""


SCALE = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(word, value):
    """A SPICE number, with a scale suffix as Magic writes large sums (ps=1.558k)."""
    for suffix, scale in SCALE.items():
        if value.lower().endswith(suffix):
            value, factor = value[:-len(suffix)], scale
            break
    else:
        factor = 1.0
    try:
        return float(value) * factor
    except ValueError as error:
        raise NetlistError(f"not a number: {word!r}") from error


def parse_params(words):
    params = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"not a parameter: {word!r}")
        key, value = word.split("=", 1)
        params[key.lower()] = number(word, value)
    return params


def join_continuations(lines):
    out = []
    for line in lines:
        if line.startswith("+"):
            if not out:
                raise NetlistError("a continuation line with nothing before it")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip())
    return out


def merge(text):
    """The reduced netlist as text, from Magic's extracted netlist TEXT."""
    lines = join_continuations(text.splitlines())
    head = [i for i, l in enumerate(lines) if l.lower().startswith(".subckt")]
    ends = [i for i, l in enumerate(lines) if l.lower().startswith(".ends")]
    if len(head) != 1 or len(ends) != 1 or ends[0] < head[0]:
        raise NetlistError("expected one .subckt ... .ends")
    body = lines[head[0] + 1:ends[0]]
    mos = {}        # key -> merged device
    order = []
    kept = []
    dropped = 0
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].upper()
        if kind == "C":
            if len(words) != 4:
                raise NetlistError(f"unreadable capacitor: {line!r}")
            float(words[3])
            kept.append(line)
        elif kind == "X":
            model_at = next((i for i, w in enumerate(words) if w.startswith("sky130_fd_pr__")), None)
            if model_at is None:
                raise NetlistError(f"no kit model: {line!r}")
            nets, model = words[1:model_at], words[model_at]
            params = parse_params(words[model_at + 1:])
            if len(nets) < 2:
                raise NetlistError(f"too few pins: {line!r}")
            if "fet" in model and len(set(nets[:3])) == 1 or "fet" not in model and nets[0] == nets[1]:
                dropped += 1                                   # a shorted dummy: its terminals on one net
            elif "fet" in model:
                if len(nets) != 4 or not {"w", "l"} <= params.keys():
                    raise NetlistError(f"unreadable transistor: {line!r}")
                d, g, s, b = nets
                key = (model, g, b, params["l"], frozenset((d, s)))
                if key not in mos:
                    mos[key] = {"name": words[0], "d": d, "g": g, "s": s, "b": b, "model": model,
                                "l": params["l"], "w": 0.0, "nf": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
                    order.append(key)
                m = mos[key]
                flip = d != m["d"]                              # drawn the other way round
                m["w"] += params["w"]
                m["nf"] += int(params.get("nf", 1))
                for near, far in (("ad", "as"), ("pd", "ps")):
                    m[near] += params.get(far if flip else near, 0.0)
                    m[far] += params.get(near if flip else far, 0.0)
            else:
                kept.append(line)                              # a resistor unit, as drawn
        else:
            raise NetlistError(f"unexpected element: {line!r}")
    out = [f"* {lines[head[0]].split()[1]}: Magic's extracted netlist with each transistor's fingers merged and",
           f"* the shorted dummies dropped ({dropped}); generated by layout/merge_fingers.py, do not edit",
           lines[head[0]]]
    for key in order:
        m = mos[key]
        out.append(f"{m['name']} {m['d']} {m['g']} {m['s']} {m['b']} {m['model']} w={m['w']:.6g} l={m['l']:.6g} "
                   f"nf={m['nf']} ad={m['ad']:.6g} as={m['as']:.6g} pd={m['pd']:.6g} ps={m['ps']:.6g}")
    out += kept
    out.append(lines[ends[0]])
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        raise NetlistError("usage: merge_fingers.py IN.spice OUT.spice")
    try:
        with open(argv[1]) as f:
            text = f.read()
    except OSError as error:
        raise NetlistError(f"cannot read {argv[1]}: {error}") from error
    reduced = merge(text)
    with open(argv[2], "w") as f:
        f.write(reduced)
    print(f"{argv[2]}: {sum(1 for l in reduced.splitlines() if l[:1] in 'Xx')} devices")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (NetlistError, ValueError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
