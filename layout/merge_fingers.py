import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def parse_value(word, where):
    match = NUMBER.match(word)
    if not match:
        raise NetlistError(f"{where}: {word!r} is not a number")
    value = float(match.group(1))
    suffix = match.group(2)
    return value * SCALE[suffix.lower()] if suffix else value


def parse_mos(line, where):
    """(name, drain, gate, source, bulk, model, parameters) of a transistor line, or None."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS_MODELS:
        return None
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise NetlistError(f"{where}: {word!r} is not key=value")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{where}: transistor without {key}")
    return words[0], words[1], words[2], words[3], words[4], words[5], parameters


class DrawnFingers:
    """Fingers whose drain and source are one net, from layout/diffusion.py, handed out one at
    a time to the extracted fingers that match them."""

    def __init__(self, fingers):
        self.free = [finger for finger in fingers if finger["sides"][0][0] == finger["sides"][1][0]]

    def take(self, model, gate, net, width, length, where):
        for finger in self.free:
            if (finger["model"], finger["gate"], finger["sides"][0][0]) == (model, gate, net) \
                    and abs(finger["w"] - width * 1e6) < 1e-3 and abs(finger["l"] - length * 1e6) < 1e-3:
                self.free.remove(finger)
                (_, area_d, perimeter_d), (_, area_s, perimeter_s) = finger["sides"]
                return {"ad": area_d * 1e-12, "as": area_s * 1e-12, "pd": perimeter_d * 1e-6,
                        "ps": perimeter_s * 1e-6}
        raise NetlistError(f"{where}: no drawn finger left for {model} gate {gate} on {net}")


# Magic writes a transistor for every gate finger. Fingers with the same gate, bulk, length
# and pair of diffusion nets are one device, so they become one instance with the summed
# width, areas and perimeters and ng set to their count. A finger drawn the other way round
# adds its drain area to the source side. Every other line is copied unchanged.
# Magic gives a finger whose drain and source are one net (a shorted dummy) the area and
# perimeter of that whole net, so such a finger takes its own two strips from the drawing.
def merge(lines, source="netlist", drawn=None):
    out = []
    groups = {}
    shorted = DrawnFingers(drawn) if drawn is not None else None
    for number, line in enumerate(lines, 1):
        device = parse_mos(line, f"{source}:{number}")
        if device is None:
            out.append(line)
            continue
        name, drain, gate, src, bulk, model, parameters = device
        where = f"{source}:{number}"
        if int(parse_value(parameters.get("ng", "1"), where)) != 1:
            raise NetlistError(f"{where}: {name} already has more than one finger")
        if parameters.get("m", "1") != "1":
            raise NetlistError(f"{where}: {name} has m, which this merge does not expect")
        others = tuple(sorted((key, value) for key, value in parameters.items() if key not in SUMMED))
        key = (model, gate, bulk, frozenset((drain, src)), others)
        values = {item: parse_value(parameters.get(item, "0"), where) for item in SUMMED}
        if drain == src:
            if shorted is None:
                raise NetlistError(f"{where}: {name} has drain and source on {drain}; give the drawing")
            values.update(shorted.take(model, gate, drain, values["w"], parse_value(parameters["l"], where), where))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": src, "others": others,
                           "model": model, "gate": gate, "bulk": bulk, "fingers": 0,
                           "sum": dict.fromkeys(SUMMED, 0.0)}
            out.append(key)
        group = groups[key]
        if drain != group["drain"]:
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        for item in SUMMED:
            group["sum"][item] += values[item]
        group["fingers"] += 1

    if shorted is not None and shorted.free:
        finger = shorted.free[0]
        raise NetlistError(f"{source}: {len(shorted.free)} drawn shorted fingers not in the netlist, "
                           f"such as {finger['model']} gate {finger['gate']} on {finger['sides'][0][0]}")
    merged = []
    for entry in out:
        if isinstance(entry, str):
            merged.append(entry)
            continue
        group = groups[entry]
        words = [group["name"], group["drain"], group["gate"], group["source"], group["bulk"], group["model"]]
        words += [f"{item}={group['sum'][item]:.6g}" for item in SUMMED]
        words += [f"{key}={value}" for key, value in group["others"]]
        words.append(f"ng={group['fingers']}")
        merged.append(" ".join(words))
    return merged


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: merge_fingers.py EXTRACTED MERGED [GDS]", file=sys.stderr)
        return 2
    try:
        with open(argv[1], encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as err:
        print(f"merge_fingers: can't read {argv[1]}: {err}", file=sys.stderr)
        return 1
    drawn = None
    if len(argv) == 4:
        import diffusion

        try:
            drawn = diffusion.read(argv[3], "tia")["fingers"]
        except diffusion.LayoutError as err:
            print(f"merge_fingers: {err}", file=sys.stderr)
            return 1
    try:
        merged = merge(lines, argv[1], drawn)
    except NetlistError as err:
        print(f"merge_fingers: {err}", file=sys.stderr)
        return 1
    devices = sum(1 for line in lines if parse_mos(line, argv[1]))
    if devices == 0:
        print(f"merge_fingers: {argv[1]} holds no transistor", file=sys.stderr)
        return 1
    with open(argv[2], "w", encoding="ascii") as handle:
        handle.write("* " + "Generated by layout/merge_fingers.py from " + argv[1] + "\n")
        handle.write("\n".join(merged) + "\n")
    kept = sum(1 for line in merged if parse_mos(line, argv[2]))
    print(f"merge_fingers: {devices} fingers into {kept} transistors, {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
