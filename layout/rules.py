import os
import sys
from pathlib import Path

import gdstk
import numpy as np

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)

LATCHUP_DISTANCE = 20.0
SAMPLE_STEP = 0.05

# layer, wide above, space, parallel run above
WIDE_SPACE = [
    ("Metal1", (8, 0), 0.3, 0.22, 1.0),
    ("Metal1", (8, 0), 10.0, 0.6, 10.0),
    ("Metal2", (10, 0), 0.39, 0.24, 1.0),
    ("Metal2", (10, 0), 10.0, 0.6, 10.0),
    ("Metal3", (30, 0), 0.39, 0.24, 1.0),
    ("Metal3", (30, 0), 10.0, 0.6, 10.0),
    ("Metal4", (50, 0), 0.39, 0.24, 1.0),
    ("Metal4", (50, 0), 10.0, 0.6, 10.0),
    ("Metal5", (67, 0), 0.39, 0.24, 1.0),
    ("Metal5", (67, 0), 10.0, 0.6, 10.0),
    ("TopMetal2", (134, 0), 5.0, 5.0, 50.0),
]


class LayoutError(Exception):
    pass


def read_layers(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no GDS at {path}")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise LayoutError(f"unreadable GDS {path}: {error}") from error
    tops = library.top_level()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, not one")
    layers = {}
    for polygon in tops[0].get_polygons():
        layers.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    return layers


def merged(polygons):
    return gdstk.boolean(polygons, [], "or") if polygons else []


def subtract(polygons, others):
    if not polygons:
        return []
    return gdstk.boolean(polygons, others, "not") if others else merged(polygons)


def edges_of(polygons):
    # counter-clockwise segments x0 y0 x1 y1, without the cuts that join a hole to its outline
    segments = []
    for polygon in polygons:
        points = np.asarray(polygon.points)
        if polygon.area() == 0:
            continue
        x, y = points[:, 0], points[:, 1]
        if np.sum(x * np.roll(y, -1) - np.roll(x, -1) * y) < 0:
            points = points[::-1]
        segments.append(np.hstack([points, np.roll(points, -1, axis=0)]))
    if not segments:
        return np.zeros((0, 4))
    segments = np.round(np.vstack(segments), 6)
    segments = segments[np.any(segments[:, :2] != segments[:, 2:], axis=1)]
    reverse = {tuple(row) for row in segments[:, [2, 3, 0, 1]]}
    keep = [tuple(row) not in reverse for row in segments]
    return segments[np.asarray(keep, dtype=bool)]


def point_segment_distance(points, segments):
    start, end = segments[:, :2], segments[:, 2:]
    direction = end - start
    length_squared = np.maximum(np.sum(direction * direction, axis=1), 1e-18)
    best = np.full(len(points), np.inf)
    for chunk in range(0, len(points), 2000):
        block = points[chunk:chunk + 2000, None, :]
        t = np.clip(np.sum((block - start) * direction, axis=2) / length_squared, 0.0, 1.0)
        nearest = start + t[..., None] * direction
        best[chunk:chunk + 2000] = np.min(np.linalg.norm(block - nearest, axis=2), axis=1)
    return best


def sample_points(polygons, step):
    points = []
    for polygon in polygons:
        outline = np.asarray(polygon.points)
        points.append(outline)
        for start, end in zip(outline, np.roll(outline, -1, axis=0)):
            count = int(np.ceil(np.linalg.norm(end - start) / step))
            fractions = np.arange(1, count) / count
            points.append(start + fractions[:, None] * (end - start))
        (x0, y0), (x1, y1) = polygon.bounding_box()
        grid = np.array([(x, y) for x in np.arange(x0, x1, step) for y in np.arange(y0, y1, step)])
        if len(grid):
            inside = gdstk.inside(grid, [polygon])
            points.append(grid[np.asarray(inside, dtype=bool)])
    return np.vstack(points) if points else np.zeros((0, 2))


def latchup_worst(layers, step=SAMPLE_STEP):
    # LU.b, N+ active outside an n-well to the nearest substrate tie
    active = layers.get(ACTIV, [])
    implant = layers.get(PSD, [])
    wells = layers.get(NWELL, [])
    n_active = subtract(subtract(active, implant), wells)
    ties = subtract(gdstk.boolean(active, implant, "and") if active and implant else [], wells)
    if not n_active:
        return 0.0
    if not ties:
        raise LayoutError("N+ active outside a well but no substrate tie")
    points = sample_points(n_active, step)
    distance = point_segment_distance(points, edges_of(ties))
    inside = np.asarray(gdstk.inside(points, ties), dtype=bool)
    distance[inside] = 0.0
    return float(np.max(distance))


def opened(polygons, width):
    shrunk = gdstk.offset(polygons, -width / 2, join="miter", use_union=True)
    return gdstk.offset(shrunk, width / 2, join="miter", use_union=True) if shrunk else []


def manhattan(segments):
    if len(segments) and np.any((segments[:, 0] != segments[:, 2]) & (segments[:, 1] != segments[:, 3])):
        raise LayoutError("the wide-line measure takes Manhattan shapes only")
    return segments


def facing_violations(metal, wide, space, run):
    metal_edges = manhattan(edges_of(metal))
    wide_edges = manhattan(edges_of(wide))
    found = []
    for x0, y0, x1, y1 in wide_edges:
        # outward normal of a counter-clockwise edge
        normal = np.array([np.sign(y1 - y0), -np.sign(x1 - x0)])
        if normal[0] != 0:
            candidates = metal_edges[(metal_edges[:, 0] == metal_edges[:, 2])
                                     & (np.sign(metal_edges[:, 1] - metal_edges[:, 3]) == normal[0])]
            gaps = (candidates[:, 0] - x0) * normal[0]
            low, high = min(y0, y1), max(y0, y1)
            overlap = (np.minimum(high, np.maximum(candidates[:, 1], candidates[:, 3]))
                       - np.maximum(low, np.minimum(candidates[:, 1], candidates[:, 3])))
        else:
            candidates = metal_edges[(metal_edges[:, 1] == metal_edges[:, 3])
                                     & (np.sign(metal_edges[:, 2] - metal_edges[:, 0]) == normal[1])]
            gaps = (candidates[:, 1] - y0) * normal[1]
            low, high = min(x0, x1), max(x0, x1)
            overlap = (np.minimum(high, np.maximum(candidates[:, 0], candidates[:, 2]))
                       - np.maximum(low, np.minimum(candidates[:, 0], candidates[:, 2])))
        close = (gaps > 1e-6) & (gaps < space - 1e-6) & (overlap > run + 1e-6)
        for candidate, gap in zip(candidates[close], gaps[close]):
            if normal[0] != 0:
                span = sorted([max(low, min(candidate[1], candidate[3])), min(high, max(candidate[1], candidate[3]))])
                between = gdstk.rectangle((min(x0, candidate[0]), span[0]), (max(x0, candidate[0]), span[1]))
            else:
                span = sorted([max(low, min(candidate[0], candidate[2])), min(high, max(candidate[0], candidate[2]))])
                between = gdstk.rectangle((span[0], min(y0, candidate[1])), (span[1], max(y0, candidate[1])))
            covered = gdstk.boolean([between], metal, "and")
            if sum(polygon.area() for polygon in covered) < 1e-9:
                found.append(((x0, y0, x1, y1), float(gap)))
    return found


def wide_space_violations(layers):
    violations = []
    for name, layer, width, space, run in WIDE_SPACE:
        metal = merged(layers.get(layer, []))
        if not metal:
            continue
        wide = opened(metal, width)
        for edge, gap in facing_violations(metal, wide, space, run):
            violations.append((name, width, space, edge, gap))
    return violations


def port_check(path, netlist, cell):
    # the measured GDS labels every port of the netlist that is simulated
    library = gdstk.read_gds(str(path))
    labels = {label.text for label in library.top_level()[0].get_labels()}
    text = Path(netlist).read_text().replace("\n+", " ")
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
            missing = [port for port in fields[2:] if "=" not in port and port not in labels]
            if missing:
                raise LayoutError(f"{path} labels no {' '.join(missing)}")
            return
    raise LayoutError(f"no subcircuit {cell} in {netlist}")


def main(path, netlist=None, cell=None):
    try:
        layers = read_layers(path)
        if netlist:
            port_check(path, netlist, cell)
        worst = latchup_worst(layers)
        violations = wide_space_violations(layers)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, width, space, edge, gap in violations:
        print(f"{name} wider than {width} um: {gap:.3f} um from {edge}, under {space} um", file=sys.stderr)
    print(f"lu_b_worst_um = {worst:.3f}")
    print(f"wide_space_violations = {len(violations)}")
    return 0


if __name__ == "__main__":
    gds = Path(sys.argv[1])
    sys.exit(main(gds, os.environ.get("SIGNOFF_NETLIST"), gds.stem))
