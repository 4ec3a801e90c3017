import json
import sys

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
          "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
          "Metal3.label": (30, 25), "PolyRes": (128, 0)}
SNAP = 0.002                 # um, for edges that meet


class LayoutError(Exception):
    pass


def read(path, cell_name):
    """Per-net totals and the fingers of every MOS device, in um and um2."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise LayoutError(f"can't read {path}: {err}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise LayoutError(f"{path} has no cell {cell_name}")
    cell.flatten(-1, True)
    scale = layout.dbu

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    shapes = {name: l2n.make_polygon_layer(layout.layer(*spec), name)
              for name, spec in LAYERS.items() if name != "Metal3.label"}
    labels = l2n.make_text_layer(layout.layer(*LAYERS["Metal3.label"]), "labels")

    # SOURCE AND DRAIN
    # Taps are left out: a ptap is pSD outside a well, an ntap is Activ in a well without pSD.
    free = shapes["Activ"] - shapes["GatPoly"]
    n_diffusion = free - shapes["pSD"] - shapes["NWell"]
    p_diffusion = free & shapes["pSD"] & shapes["NWell"]
    diffusion = n_diffusion + p_diffusion
    gates = shapes["Activ"] & shapes["GatPoly"]

    # The resistor bodies are cut out of the poly so that their two ends stay apart.
    poly = shapes["GatPoly"] - shapes["PolyRes"]
    for name, region in (("diffusion", diffusion), ("poly", poly)):
        l2n.register(region, name)

    chain = [diffusion, shapes["Cont"], shapes["Metal1"], shapes["Via1"], shapes["Metal2"], shapes["Via2"],
             shapes["Metal3"]]
    for region in chain + [poly]:
        l2n.connect(region)
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    l2n.connect(poly, shapes["Cont"])
    l2n.connect(shapes["Metal3"], labels)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(cell_name)
    if circuit is None:
        raise LayoutError(f"no netlist for {cell_name}")

    # PER NET
    nets, strips = {}, []
    for net in circuit.each_net():
        region = l2n.shapes_of_net(net, diffusion, True).merged()
        if region.is_empty():
            continue
        name = net.name
        if not name:
            raise LayoutError(f"diffusion on an unlabelled net near {region.bbox().to_dtype(scale)}")
        if name in nets:
            raise LayoutError(f"two nets labelled {name}")
        nets[name] = {"area": region.area() * scale ** 2, "perimeter": region.perimeter() * scale}
        for polygon in region.each():
            strips.append({"net": name, "box": polygon.bbox().to_dtype(scale),
                           "area": polygon.area() * scale ** 2, "perimeter": polygon.perimeter() * scale,
                           "gates": 0})

    # PER FINGER
    # A strip between two gates is shared equally, as Magic and the kit's own formulas share it.
    wells = shapes["NWell"]
    fingers = []
    for polygon in gates.merged().each():
        box = polygon.bbox().to_dtype(scale)
        centre = box.center()
        gate_net = l2n.probe_net(poly, centre)
        if gate_net is None or not gate_net.name:
            raise LayoutError(f"gate at {centre} on no labelled net")
        sides = [touching(strips, box, "left"), touching(strips, box, "right")]
        for strip in sides:
            strip["gates"] += 1
        inside = not (wells & db.Region(polygon)).is_empty()
        fingers.append({"model": "sg13_lv_pmos" if inside else "sg13_lv_nmos", "gate": gate_net.name,
                        "w": box.height(), "l": box.width(), "sides": sides})

    table = []
    for finger in fingers:
        sides = [[strip["net"], strip["area"] / strip["gates"], strip["perimeter"] / strip["gates"]]
                 for strip in finger["sides"]]
        table.append({**finger, "sides": sides})
    for strip in strips:
        if strip["gates"] == 0:
            raise LayoutError(f"diffusion on {strip['net']} at {strip['box']} borders no gate")
    return {"nets": nets, "fingers": table}


def touching(strips, gate, side):
    found = []
    for strip in strips:
        box = strip["box"]
        edge = box.right if side == "left" else box.left
        target = gate.left if side == "left" else gate.right
        if abs(edge - target) < SNAP and box.bottom < gate.top - SNAP and box.top > gate.bottom + SNAP:
            found.append(strip)
    if len(found) != 1:
        raise LayoutError(f"gate at {gate.center()} has {len(found)} strips on its {side}")
    return found[0]


def main(argv):
    if len(argv) != 3:
        print("usage: diffusion.py GDS JSON", file=sys.stderr)
        return 2
    try:
        result = read(argv[1], "tia")
    except LayoutError as err:
        print(f"diffusion: {err}", file=sys.stderr)
        return 1
    with open(argv[2], "w", encoding="ascii") as handle:
        json.dump(result, handle, indent=1)
    print(f"diffusion: {len(result['fingers'])} fingers on {len(result['nets'])} nets, {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
