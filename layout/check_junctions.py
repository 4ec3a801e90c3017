import sys

import merge_fingers

AREA_TOLERANCE = 0.005       # um2, or the relative one below where larger
PERIMETER_TOLERANCE = 0.01   # um
RELATIVE = 1e-3


def netlist_totals(lines, source="netlist"):
    """{net: [area um2, perimeter um]} summed over every transistor's drain and source."""
    totals = {}
    devices = 0
    for number, line in enumerate(lines, 1):
        where = f"{source}:{number}"
        device = merge_fingers.parse_mos(line, where)
        if device is None:
            continue
        devices += 1
        _, drain, _, src, _, _, parameters = device
        for net, area, perimeter in ((drain, "ad", "pd"), (src, "as", "ps")):
            if area not in parameters or perimeter not in parameters:
                raise merge_fingers.NetlistError(f"{where}: transistor without {area} or {perimeter}")
            entry = totals.setdefault(net, [0.0, 0.0])
            entry[0] += merge_fingers.parse_value(parameters[area], where) * 1e12
            entry[1] += merge_fingers.parse_value(parameters[perimeter], where) * 1e6
    if devices == 0:
        raise merge_fingers.NetlistError(f"{source} holds no transistor")
    return totals


def compare(extracted, drawn):
    """Rows of (net, extracted area, drawn area, extracted perimeter, drawn perimeter, ok)."""
    rows = []
    for net in sorted(set(extracted) | set(drawn)):
        area, perimeter = extracted.get(net, [0.0, 0.0])
        entry = drawn.get(net, {"area": 0.0, "perimeter": 0.0})
        area_ok = abs(area - entry["area"]) <= max(AREA_TOLERANCE, RELATIVE * entry["area"])
        perimeter_ok = abs(perimeter - entry["perimeter"]) <= max(PERIMETER_TOLERANCE, RELATIVE * entry["perimeter"])
        rows.append((net, area, entry["area"], perimeter, entry["perimeter"], area_ok and perimeter_ok))
    return rows


def main(argv):
    if len(argv) != 3:
        print("usage: check_junctions.py GDS NETLIST", file=sys.stderr)
        return 2
    import diffusion

    try:
        drawn = diffusion.read(argv[1], "tia")["nets"]
        with open(argv[2], encoding="ascii") as handle:
            extracted = netlist_totals(handle.read().splitlines(), argv[2])
    except (OSError, UnicodeDecodeError, diffusion.LayoutError, merge_fingers.NetlistError) as err:
        print(f"check_junctions: {err}", file=sys.stderr)
        return 1
    rows = compare(extracted, drawn)
    print(f"{'net':8} {'AD+AS um2':>10} {'drawn':>10} {'PD+PS um':>10} {'drawn':>10}")
    for net, area, drawn_area, perimeter, drawn_perimeter, ok in rows:
        print(f"{net:8} {area:10.3f} {drawn_area:10.3f} {perimeter:10.2f} {drawn_perimeter:10.2f}"
              f"{'' if ok else '  MISMATCH'}")
    failed = [row[0] for row in rows if not row[5]]
    if failed:
        print(f"check_junctions: {argv[2]} differs from {argv[1]} on {', '.join(failed)}", file=sys.stderr)
        return 1
    print(f"check_junctions: {len(rows)} nets agree with {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
