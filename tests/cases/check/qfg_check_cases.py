"""The layout check's cases of mirror_qfg, written through generate.py beside it: the cell drawn good and with
one planted fault each, and maps with one field changed or garbled."""

import json

import klayout.db as db

from satprim import geometry as geo
from satprim.cells import mirror_qfg
from satprim.devices import pfet
from satprim.tech import rule

GENERATOR = "tests/cases/check/generate.py (qfg_check_cases.py)"


def full():
    layout = geo.new_layout()
    _, data = mirror_qfg.draw(layout)
    return layout, data


def flat(layout, data):
    top = layout.cell(data["cell"])
    top.flatten(-1, True)
    return top


def erase(top, layer, doomed):
    shapes = top.shapes(layer)
    victims = [shape for shape in shapes.each() if doomed(shape)]
    if not victims:
        raise ValueError("nothing to erase")
    for shape in victims:
        shapes.erase(shape)


def lower_cutoff(data):
    return db.DBox(*data["devices"][0]["box"])


def cutoff_gate_on_vdd(layout, data):
    """Open the cut-off gate's li1 link to in and contact the poly in the middle of the row gap instead, with
    met1 up to the n-well ring's top side."""
    lower = lower_cutoff(data)
    top = flat(layout, data)
    contact_bottom = round(lower.top + rule("licon.9"), 3)
    contact_left = round(lower.left + pfet.COLUMN + rule("licon.8a"), 3)
    old = db.DBox(contact_left, contact_bottom, round(contact_left + rule("licon.1"), 3),
                  round(contact_bottom + rule("licon.1"), 3))
    erase(top, geo.layer(layout, "li1"), lambda shape: shape.dbbox().overlaps(old))

    x = round(lower.center().x, 3)
    ring = next(ring for ring in data["rings"] if ring["kind"] == "nwell")
    ring_top = db.DBox(*ring["box"]).top
    geo.box(top, "licon", round(x - 0.085, 3), contact_bottom, round(x + 0.085, 3), round(contact_bottom + 0.17, 3))
    geo.box(top, "npc", round(x - 0.185, 3), round(contact_bottom - 0.1, 3), round(x + 0.185, 3),
            round(contact_bottom + 0.27, 3))
    geo.box(top, "li1", round(x - 0.165, 3), contact_bottom, round(x + 0.165, 3), round(contact_bottom + 0.17, 3))
    geo.box(top, "mcon", round(x - 0.085, 3), contact_bottom, round(x + 0.085, 3), round(contact_bottom + 0.17, 3))
    geo.box(top, "met1", round(x - 0.145, 3), round(contact_bottom - 0.06, 3), round(x + 0.145, 3),
            round(ring_top - 0.06, 3))


def delete_deep_well(layout, data):
    top = flat(layout, data)
    erase(top, geo.layer(layout, "dnwell"), lambda shape: True)


def delete_label(layout, data, text):
    top = flat(layout, data)
    for metal in ("li1", "met1", "met2", "met3", "met4"):
        labels = top.shapes(geo.layer(layout, f"{metal}_label"))
        for shape in [shape for shape in labels.each() if shape.text_string == text]:
            labels.erase(shape)


def delete_plate(layout, data):
    """The bottom-left capm and the via3 on it, so that its bank's met4 stays off the in plate."""
    plate = db.DBox(*data["plates"][0]["box"])
    top = flat(layout, data)
    erase(top, geo.layer(layout, "capm"), lambda shape: shape.dbbox() == plate)
    erase(top, geo.layer(layout, "via3"), lambda shape: shape.dbbox().inside(plate))


def cutoff_well_on_vdd(layout, data):
    """Bridge the cut-off pfets' n-well to the vdd well across the opening on its right."""
    lower = lower_cutoff(data)
    ring = next(ring for ring in data["rings"] if ring["kind"] == "nwell")
    top = flat(layout, data)
    geo.box(top, "nwell", round(lower.right, 3), lower.bottom, round(db.DBox(*ring["box"]).right, 3), lower.top)


def reset_columns(layout, data):
    """The reset's diffusion and its source and drain pieces in order along the row, from the flat cell."""
    diff = db.DBox(*data["devices"][2]["box"])
    top = flat(layout, data)
    poly = db.Region(top.begin_shapes_rec(geo.layer(layout, "poly"))).merged()
    pieces = db.Region(diff.to_itype(layout.dbu)) - poly
    return top, diff, sorted((piece.bbox().to_dtype(layout.dbu) for piece in pieces.each()), key=lambda box: box.left)


def reset_drain_on_in(layout, data):
    """Lift the reset's first drain off qfg (its via to the met2 bar removed) and run its met1 strip down onto
    the source comb, so that the first two fingers lie between in and in."""
    top, diff, pieces = reset_columns(layout, data)
    drain = pieces[1]
    erase(top, geo.layer(layout, "via"), lambda shape: shape.dbbox().inside(drain))
    strips = [shape.dbbox() for shape in top.shapes(geo.layer(layout, "met1")).each()
              if shape.dbbox().inside(drain.enlarged(0.01, 0.2))]
    strip = strips[0]
    geo.box(top, "met1", strip.left, round(diff.bottom - 0.2, 3), strip.right, strip.bottom)


def reset_finger_long(layout, data, finger):
    """Widen one poly finger of the reset by 5 nm on its right, over the diffusion only."""
    top, diff, pieces = reset_columns(layout, data)
    gate_right = pieces[finger + 1].left
    geo.box(top, "poly", gate_right, diff.bottom, round(gate_right + 0.005, 3), diff.top)


def edited(edit, *arguments):
    layout, data = full()
    edit(layout, data, *arguments)
    return layout, data


def with_map(change):
    layout, data = full()
    change(data)
    return layout, data


def shift_device(data, dx):
    box = data["devices"][2]["box"]
    data["devices"][2]["box"] = [round(box[0] + dx, 3), box[1], round(box[2] + dx, 3), box[3]]


# name: (how the case is made, whether the check must pass)
CASES = {
    "mirror_qfg": (full, True),
    "mirror_qfg_cutoff_gate_on_vdd": (lambda: edited(cutoff_gate_on_vdd), False),
    "mirror_qfg_deep_well_deleted": (lambda: edited(delete_deep_well), False),
    "mirror_qfg_qfg_label_deleted": (lambda: edited(delete_label, "qfg"), False),
    "mirror_qfg_plate_deleted": (lambda: edited(delete_plate), False),
    "mirror_qfg_cutoff_well_on_vdd": (lambda: edited(cutoff_well_on_vdd), False),
    "mirror_qfg_reset_drain_on_in": (lambda: edited(reset_drain_on_in), False),
    "mirror_qfg_reset_first_finger_long": (lambda: edited(reset_finger_long, 0), False),
    "mirror_qfg_reset_last_finger_long": (lambda: edited(reset_finger_long, mirror_qfg.RESET_NF - 1), False),
    "mirror_qfg_map_not_quasi_floating": (lambda: with_map(lambda data: data["parameters"].update(quasi_floating=False)), False),
    "mirror_qfg_map_devices_missing": (lambda: with_map(lambda data: data.pop("devices")), False),
    "mirror_qfg_map_device_dropped": (lambda: with_map(lambda data: data["devices"].pop()), False),
    "mirror_qfg_map_device_off_1nm": (lambda: with_map(lambda data: shift_device(data, 0.001)), True),
    "mirror_qfg_map_device_off_2nm": (lambda: with_map(lambda data: shift_device(data, 0.002)), False),
    "mirror_qfg_map_device_gate_stale": (lambda: with_map(lambda data: data["devices"][2]["nets"].update(g="in")), False),
    "mirror_qfg_map_device_l_stale": (lambda: with_map(lambda data: data["devices"][0].update(l=19.995)), False),
    "mirror_qfg_map_device_w_off_1nm": (lambda: with_map(lambda data: data["devices"][2].update(w=4.001)), True),
    "mirror_qfg_map_device_w_off_2nm": (lambda: with_map(lambda data: data["devices"][2].update(w=3.998)), False),
    "mirror_qfg_map_device_nf_stale": (lambda: with_map(lambda data: data["devices"][2].update(nf=3)), False),
    "mirror_qfg_map_cutoff_nf_stale": (lambda: with_map(lambda data: data["devices"][1].update(nf=2)), False),
    "mirror_qfg_map_plate_dropped": (lambda: with_map(lambda data: data["plates"].pop()), False),
}

# Damaged maps of mirror_qfg, each read with its GDS: name: change to the map's data
MAPS = {
    "quasi_floating_garbled": lambda data: data["parameters"].update(quasi_floating="yes"),
    "devices_not_a_list": lambda data: data.update(devices={"d": "qfg"}),
    "device_box_three_numbers": lambda data: data["devices"][0].update(box=[1, 2, 3]),
    "device_nets_garbled": lambda data: data["devices"][0].update(nets={"d": "qfg"}),
    "device_model_missing": lambda data: data["devices"][0].pop("device"),
    "device_w_garbled": lambda data: data["devices"][0].update(w="wide"),
    "device_nf_missing": lambda data: data["devices"][2].pop("nf"),
    "device_nf_fraction": lambda data: data["devices"][2].update(nf=2.5),
    "device_nf_zero": lambda data: data["devices"][2].update(nf=0),
}


def write(folder, write_case):
    for name, (make, _) in CASES.items():
        write_case(folder, name, *make())
    good = json.loads((folder / "mirror_qfg.map.json").read_text())
    for name, change in MAPS.items():
        data = json.loads(json.dumps(good))
        change(data)
        data["written_by"] = GENERATOR
        (folder / f"map_qfg_{name}.map.json").write_text(json.dumps(data, indent=1) + "\n")
