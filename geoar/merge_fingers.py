# ==============================================================================
# merge_fingers.py   Magic's extraction of a cell with its fingers merged
# ==============================================================================
# Magic writes every finger of a drawn transistor as a device of its own, so
# the extracted sc_integrator holds 411 MOSFETs where its schematic holds 301,
# and each is a PSP103 evaluation at every Newton iteration of a
# whole-modulator run. Fingers that are the same device (model, gate, bulk,
# drain and source nets, width, length, junction areas and perimeters, with
# drain and source in either order where the kit allows) are written once
# with m equal to their count: PSP103 multiplies currents and charges by m,
# and the kit's mismatch divides its threshold sigma by sqrt(m w l). Every
# other line (capacitors, MIM units) is kept as Magic wrote it.
#
#   python3 -m geoar.merge_fingers IN.spice OUT.spice

import re
import sys

MOSFETS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
JUNCTION = ("ad", "as", "pd", "ps")


class MergeError(ValueError):
    pass


def joined_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def mosfet(line):
    """(name, [d, g, s, b], model, {param: text}) of a MOSFET line, or None."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "xX" or words[5].lower() not in MOSFETS:
        return None
    values = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError("%s: %r is no parameter" % (words[0], word))
        key, value = word.split("=", 1)
        values[key.lower()] = value
    if "m" in values or "ng" in values:
        raise MergeError("%s already has m or ng" % words[0])
    return words[0], words[1:5], words[5], values


def is_zero(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[afpnumkgt]?)", text.lower())
    if not found:
        raise MergeError("cannot read the value %r" % text)
    return float(found.group(1)) == 0.0


def canonical(d, s, values):
    """(d, s, junction) with the ends in sorted order where that is the same
    device. PSP103 is symmetric in drain and source (swjunasym = 0 in the
    kit), but the kit's subcircuit computes all four junction values itself
    when as is zero, so a finger with a zero ad or as keeps its order."""
    drain = (values.get("ad", "0"), values.get("pd", "0"))
    source = (values.get("as", "0"), values.get("ps", "0"))
    if not is_zero(drain[0]) and not is_zero(source[0]) and (s, source) < (d, drain):
        d, s, drain, source = s, d, source, drain
    return d, s, drain + source


def merge(text):
    """The netlist with identical fingers merged, and (before, after) counts.

    Fingers merge only where they are the same device: the same model, nets,
    width, length and junction areas and perimeters. The junction values are
    not pooled, because PSP103 takes the sidewall as PS less the gate-edge
    width and clips it at zero, which is not linear in PS.
    """
    lines = joined_lines(text)
    groups, order, kept = {}, [], []
    for index, line in enumerate(lines):
        found = mosfet(line)
        if not found:
            kept.append((index, line))
            continue
        name, (d, g, s, b), model, values = found
        d, s, junction = canonical(d, s, values)
        rest = tuple(sorted((k, v) for k, v in values.items() if k not in JUNCTION))
        key = (model, g, b, d, s, junction, rest)
        if key not in groups:
            groups[key] = []
            order.append((index, key, name))
        groups[key].append(name)

    merged = []
    for index, key, name in order:
        model, g, b, d, s, junction, rest = key
        words = [name, d, g, s, b, model]
        words += ["%s=%s" % pair for pair in zip(("ad", "pd", "as", "ps"), junction)]
        words += ["%s=%s" % (k, v) for k, v in rest]
        if len(groups[key]) > 1:
            words.append("m=%d" % len(groups[key]))
        merged.append((index, " ".join(words)))

    every = sorted(kept + merged)
    devices = sum(len(names) for names in groups.values())
    return "\n".join(line for _, line in every) + "\n", devices, len(groups)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m geoar.merge_fingers IN.spice OUT.spice", file=sys.stderr)
        return 2
    source = open(argv[1]).read()
    first = source.splitlines()[0] if source else ""
    if not re.match(r"^\* \S+, extracted by Magic", first):
        raise MergeError("%s is not a netlist that signoff extract wrote" % argv[1])
    text, before, after = merge(source)
    header = ("* %s; fingers merged by geoar/merge_fingers.py, %d MOSFETs in %d"
              % (first[2:], before, after))
    open(argv[2], "w").write(header + text[len(first):])
    print("merged %d MOSFETs into %d" % (before, after))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, MergeError) as error:
        print("merge_fingers failed: %s" % error, file=sys.stderr)
        sys.exit(1)
