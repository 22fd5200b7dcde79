import json

import klayout.db as db


class ManifestError(Exception):
    pass


def read_manifest(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise ManifestError(f"{path}: {error}") from error
    if not isinstance(data, dict) or not isinstance(data.get("layers"), dict) or "cell" not in data:
        raise ManifestError(f"{path}: no cell and layers")
    layers = {}
    for key, entry in data["layers"].items():
        try:
            number, datatype = (int(part) for part in key.split("/"))
            bbox = [float(value) for value in entry["bbox"]]
            count = int(entry["count"])
        except (ValueError, KeyError, TypeError) as error:
            raise ManifestError(f"{path}: layer {key}: {error}") from error
        if len(bbox) != 4 or count < 1:
            raise ManifestError(f"{path}: layer {key} has bbox {bbox} and count {count}")
        layers[(number, datatype)] = (count, bbox)
    return data["cell"], layers


def read_gds(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ManifestError(f"{path}: {error}") from error
    if not layout.has_cell(cell_name):
        raise ManifestError(f"{path} has no cell {cell_name}")
    top = layout.cell(cell_name)
    layers = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        count = 0
        box = db.Box()
        shapes = top.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.SPolygons | db.Shapes.SBoxes | db.Shapes.SPaths
        while not shapes.at_end():
            count += 1
            box += shapes.shape().bbox().transformed(shapes.trans())
            shapes.next()
        if count:
            layers[(info.layer, info.datatype)] = (count, [box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu])
    return layers


def compare(gds_path, manifest_path):
    """Differences between a GDS read back with KLayout and the manifest the writer left."""
    cell_name, wanted = read_manifest(manifest_path)
    found = read_gds(gds_path, cell_name)
    problems = []
    for layer in sorted(set(wanted) | set(found)):
        if layer not in found:
            problems.append(f"{layer}: in the manifest, not in the GDS")
        elif layer not in wanted:
            problems.append(f"{layer}: in the GDS, not in the manifest")
        else:
            (count_w, box_w), (count_f, box_f) = wanted[layer], found[layer]
            if count_w != count_f:
                problems.append(f"{layer}: {count_f} polygons, manifest {count_w}")
            if any(abs(a - b) > 0.0005 for a, b in zip(box_w, box_f)):
                problems.append(f"{layer}: box {box_f}, manifest {box_w}")
    return problems
