#!/usr/bin/env python3

import argparse
import collections
import os
import re
import shutil
import subprocess
import sys
import tempfile

DBU_UM = 0.001

_POINT = re.compile(r"^(-?\d+),(-?\d+)$")
_INT = re.compile(r"^-?\d+$")
_NAME = re.compile(r"^[!-~]+$")


class Problems(list):
    """The differences found, each a line that names the file and the item."""


# ring normal form

def normalised_ring(points):
    """The same normal form as normalised_ring in src/gds/gds.cpp."""
    pts = []
    for p in points:
        if not pts or pts[-1] != p:
            pts.append(p)
    while len(pts) > 1 and pts[0] == pts[-1]:
        pts.pop()
    if not pts:
        return tuple()
    area2 = 0
    for i, (x0, y0) in enumerate(pts):
        x1, y1 = pts[(i + 1) % len(pts)]
        area2 += x0 * y1 - x1 * y0
    directions = []
    if area2 >= 0:
        directions.append(pts)
    if area2 <= 0:
        directions.append(pts[::-1])

    def key(seq):
        return [(y, x) for (x, y) in seq]

    lowest = min(pts, key=lambda p: (p[1], p[0]))
    best = None
    for seq in directions:
        for i, p in enumerate(seq):
            if p != lowest:
                continue
            rotated = seq[i:] + seq[:i]
            if best is None or key(rotated) < key(best):
                best = rotated
    return tuple(best)


def unescape(text):
    out = bytearray()
    i = 0
    raw = text.encode("ascii")
    while i < len(raw):
        if raw[i] == ord("%"):
            h = raw[i + 1:i + 3].decode("ascii")
            if len(h) != 2 or not re.match(r"^[0-9A-Fa-f]{2}$", h):
                raise ValueError("bad escape in %r" % text)
            out.append(int(h, 16))
            i += 3
        else:
            out.append(raw[i])
            i += 1
    return out.decode("latin-1")


def escape(text):
    out = []
    for b in text.encode("latin-1", errors="replace"):
        if 0x21 <= b <= 0x7E and b != ord("%"):
            out.append(chr(b))
        else:
            out.append("%%%02X" % b)
    return "".join(out)


def describe(item):
    """An item as its manifest line."""
    kind = item[0]
    if kind == "boundary":
        _, layer, datatype, points = item
        return "boundary %d %d %s" % (layer, datatype, " ".join("%d,%d" % p for p in points))
    if kind == "text":
        _, layer, texttype, string, x, y = item
        return "text %d %d %s %d,%d" % (layer, texttype, escape(string), x, y)
    if kind == "reference":
        _, name, x, y, mirror, angle = item
        return "reference %s %d,%d %d %d" % (escape(name), x, y, mirror, angle)
    return " ".join(str(v) for v in item)


class Listing:
    """What a GDS or a manifest holds."""

    def __init__(self):
        self.library = None
        self.units = None          # (user unit, database unit in metres)
        self.structures = {}       # name -> Counter of items


# manifest reading

def _point(token):
    m = _POINT.match(token)
    if not m:
        raise ValueError("not a point x,y: %r" % token)
    return int(m.group(1)), int(m.group(2))


def _int(token, low=None, high=None):
    if not _INT.match(token):
        raise ValueError("not an integer: %r" % token)
    v = int(token)
    if (low is not None and v < low) or (high is not None and v > high):
        raise ValueError("%r is outside %s..%s" % (token, low, high))
    return v


def _name(token):
    if not _NAME.match(token):
        raise ValueError("not a name: %r" % token)
    return unescape(token)


def parse_item(tokens):
    kind = tokens[0]
    if kind == "boundary":
        if len(tokens) < 6:
            raise ValueError("a boundary needs a layer, a datatype and 3 points at least")
        points = [_point(t) for t in tokens[3:]]
        return ("boundary", _int(tokens[1], 0, 65535), _int(tokens[2], 0, 65535), normalised_ring(points))
    if kind == "text":
        if len(tokens) != 5:
            raise ValueError("a text is: text LAYER TEXTTYPE STRING x,y")
        x, y = _point(tokens[4])
        return ("text", _int(tokens[1], 0, 65535), _int(tokens[2], 0, 65535), _name(tokens[3]), x, y)
    if kind == "reference":
        if len(tokens) != 5:
            raise ValueError("a reference is: reference NAME x,y MIRROR ANGLE")
        x, y = _point(tokens[2])
        mirror = _int(tokens[3], 0, 1)
        angle = _int(tokens[4])
        if angle not in (0, 90, 180, 270):
            raise ValueError("angle %d is not 0, 90, 180 or 270" % angle)
        return ("reference", _name(tokens[1]), x, y, mirror, angle)
    raise ValueError("unknown item %r" % kind)


def read_manifest(path, problems):
    listing = Listing()
    try:
        with open(path, "r", encoding="ascii") as f:
            lines = f.read().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        problems.append("%s: cannot read the manifest: %s" % (path, e))
        return None
    current = None
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        tokens = text.split()
        try:
            if tokens[0] == "library":
                if len(tokens) != 2 or listing.library is not None:
                    raise ValueError("one library line with one name")
                listing.library = _name(tokens[1])
            elif tokens[0] == "units":
                if len(tokens) != 3 or listing.units is not None:
                    raise ValueError("one units line: units USER DATABASE")
                listing.units = (float(tokens[1]), float(tokens[2]))
            elif tokens[0] == "structure":
                if len(tokens) != 2:
                    raise ValueError("a structure is: structure NAME")
                current = _name(tokens[1])
                if current in listing.structures:
                    raise ValueError("structure %r twice" % current)
                listing.structures[current] = collections.Counter()
            else:
                item = parse_item(tokens)
                if current is None:
                    raise ValueError("an item before the first structure line")
                listing.structures[current][item] += 1
        except ValueError as e:
            problems.append("%s:%d: cannot parse %r: %s" % (path, number, line, e))
    return listing


# GDS read by KLayout

_read_cache = {}


def read_gds(path, problems):
    """The GDS as KLayout reads it, read once per run for each unchanged file."""
    try:
        stat = os.stat(path)
        key = (os.path.abspath(path), stat.st_mtime_ns, stat.st_size)
    except OSError:
        key = None
    if key is not None and key in _read_cache:
        listing, found = _read_cache[key]
        problems.extend(found)
        return listing
    found = Problems()
    listing = _read_gds(path, found)
    problems.extend(found)
    if key is not None:
        _read_cache[key] = (listing, found)
    return listing


def _read_gds(path, problems):
    try:
        import klayout.db as db
    except ImportError as e:
        problems.append("%s: cannot import klayout.db (%s); run with the kit's Python ($PYTHON_EXE)" % (path, e))
        return None
    if not os.path.isfile(path):
        problems.append("%s: no such GDS file" % path)
        return None
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as e:  # KLayout raises RuntimeError with the reader's message
        problems.append("%s: KLayout cannot read it: %s" % (path, e))
        return None

    listing = Listing()
    if abs(layout.dbu - DBU_UM) > 1e-12:
        problems.append("%s: database unit %r um, not %r um" % (path, layout.dbu, DBU_UM))
    meta = {}
    try:
        meta = {m.name: m.value for m in layout.each_meta_info()}
    except AttributeError:
        pass
    listing.library = meta.get("libname")
    if "dbuu" in meta and "dbum" in meta:
        listing.units = (float(meta["dbuu"]), float(meta["dbum"]))

    layers = {li: layout.get_info(li) for li in layout.layer_indexes()}
    for cell in layout.each_cell():
        if cell.is_ghost_cell():
            continue  # named by a reference, not defined in this file
        items = collections.Counter()
        for li, info in layers.items():
            for shape in cell.shapes(li).each():
                if shape.is_box() or shape.is_polygon() or shape.is_simple_polygon():
                    polygon = shape.polygon
                    if polygon.holes() > 0:
                        items[("polygon with holes", info.layer, info.datatype, str(polygon))] += 1
                        continue
                    points = [(p.x, p.y) for p in polygon.each_point_hull()]
                    items[("boundary", info.layer, info.datatype, normalised_ring(points))] += 1
                elif shape.is_text():
                    text = shape.text
                    if text.trans.rot != 0 or text.trans.is_mirror():
                        items[("text with a transformation", info.layer, info.datatype, str(text))] += 1
                        continue
                    items[("text", info.layer, info.datatype, text.string, text.x, text.y)] += 1
                else:
                    items[("unexpected shape", info.layer, info.datatype, str(shape))] += 1
        for inst in cell.each_inst():
            name = inst.cell.name
            if inst.is_regular_array() or inst.is_complex():
                items[("array or complex reference", name, str(inst))] += 1
                continue
            t = inst.trans
            items[("reference", name, t.disp.x, t.disp.y, 1 if t.is_mirror() else 0, (t.angle % 4) * 90)] += 1
        listing.structures[cell.name] = items
    return listing


# comparison

def compare(gds_path, manifest_path):
    """The differences between a GDS and its manifest, as Problems (empty when they agree)."""
    problems = Problems()
    expected = read_manifest(manifest_path, problems)
    found = read_gds(gds_path, problems)
    if expected is None or found is None or problems:
        return problems
    where = "%s (manifest %s)" % (gds_path, manifest_path)
    if expected.library is not None and found.library is not None and expected.library != found.library:
        problems.append("%s: library name %r in the GDS, %r in the manifest" % (where, found.library, expected.library))
    if expected.units is not None:
        if found.units is None:
            problems.append("%s: KLayout gives no units to compare with %r" % (where, expected.units))
        elif any(abs(a - b) > 1e-9 * abs(b) for a, b in zip(found.units, expected.units)):
            problems.append("%s: units %r in the GDS, %r in the manifest" % (where, found.units, expected.units))
    for name in sorted(set(expected.structures) | set(found.structures)):
        if name not in found.structures:
            problems.append("%s: structure %s is in the manifest, not in the GDS" % (where, escape(name)))
            continue
        if name not in expected.structures:
            problems.append("%s: structure %s is in the GDS, not in the manifest" % (where, escape(name)))
            continue
        want, have = expected.structures[name], found.structures[name]
        for item in sorted(want - have, key=describe):
            problems.append("%s: structure %s: %s: in the manifest, not in the GDS" % (where, escape(name), describe(item)))
        for item in sorted(have - want, key=describe):
            problems.append("%s: structure %s: %s: in the GDS, not in the manifest" % (where, escape(name), describe(item)))
    return problems


def count_items(manifest_path):
    listing = read_manifest(manifest_path, Problems())
    if listing is None:
        return 0
    return sum(sum(c.values()) for c in listing.structures.values())


# self-test with wrong manifests

def self_test(gds_path, manifest_path, scratch):
    """Problems if a wrong manifest, a missing file or a garbled line are not reported."""
    failures = Problems()
    with open(manifest_path, "r", encoding="ascii") as f:
        lines = f.read().splitlines()
    boundary = next((i for i, l in enumerate(lines) if l.startswith("boundary ")), None)
    text = next((i for i, l in enumerate(lines) if l.startswith("text ")), None)
    variants = {}
    if boundary is not None:
        tokens = lines[boundary].split()
        x, y = _point(tokens[3])
        moved = list(lines)
        moved[boundary] = " ".join(tokens[:3] + ["%d,%d" % (x + 1, y)] + tokens[4:])
        variants["a boundary point moved by 1 nm"] = moved
        variants["a boundary left out"] = lines[:boundary] + lines[boundary + 1:]
        variants["a boundary twice"] = lines[:boundary + 1] + lines[boundary:]
        other_layer = list(lines)
        other_layer[boundary] = " ".join(tokens[:1] + [str(int(tokens[1]) + 1)] + tokens[2:])
        variants["a boundary on another layer"] = other_layer
    if text is not None:
        tokens = lines[text].split()
        renamed = list(lines)
        renamed[text] = " ".join(tokens[:3] + [tokens[3] + "X"] + tokens[4:])
        variants["a text renamed"] = renamed
    variants["a garbled line"] = lines + ["boundary 1 0 0,0 1,0"]
    variants["an unknown structure"] = lines + ["structure NO_SUCH_STRUCTURE"]
    for what, content in variants.items():
        path = os.path.join(scratch, "selftest.manifest")
        with open(path, "w", encoding="ascii") as f:
            f.write("\n".join(content) + "\n")
        if not compare(gds_path, path):
            failures.append("self-test: %s in %s was not reported" % (what, manifest_path))
    if not compare(os.path.join(scratch, "no_such_file.gds"), manifest_path):
        failures.append("self-test: a missing GDS file was not reported")
    if not compare(gds_path, os.path.join(scratch, "no_such_file.manifest")):
        failures.append("self-test: a missing manifest was not reported")
    return failures


# command modes

def pairs_of(groups, option):
    flat = [p for group in groups for p in group]
    if len(flat) % 2:
        print("gds_readback.py: %s takes pairs GDS MANIFEST, got %d paths" % (option, len(flat)), file=sys.stderr)
        raise SystemExit(2)
    return list(zip(flat[0::2], flat[1::2]))


def run_pairs(pairs):
    failed = 0
    for gds_path, manifest_path in pairs:
        problems = compare(gds_path, manifest_path)
        if problems:
            failed += 1
            for p in problems:
                print("MISMATCH " + p)
        else:
            print("ok %s (%d items)" % (gds_path, count_items(manifest_path)))
    return failed


def run_expect_mismatch(pairs):
    unexpected = 0
    for gds_path, manifest_path in pairs:
        problems = compare(gds_path, manifest_path)
        if problems:
            for p in problems:
                print("expected failure: " + p)
        else:
            unexpected += 1
            print("UNEXPECTED AGREEMENT: %s and %s compare equal, a mismatch was expected" % (gds_path, manifest_path))
    return 1 if unexpected else 0


def run_binary(binary):
    scratch = tempfile.mkdtemp(prefix="gds_readback_")
    try:
        out_dir = os.path.join(scratch, "written")
        result = subprocess.run([binary, "--write", out_dir], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                universal_newlines=True)
        if result.returncode != 0:
            print("MISMATCH %s --write %s exited %d:\n%s" % (binary, out_dir, result.returncode, result.stdout))
            return 1
        if not os.path.isdir(out_dir):
            print("MISMATCH %s --write %s wrote no folder" % (binary, out_dir))
            return 1
        names = sorted(os.listdir(out_dir))
        stems = sorted({os.path.splitext(n)[0] for n in names})
        problems = Problems()
        pairs = []
        for stem in stems:
            gds_path = os.path.join(out_dir, stem + ".gds")
            manifest_path = os.path.join(out_dir, stem + ".manifest")
            if not os.path.isfile(gds_path):
                problems.append("%s: missing, beside %s" % (gds_path, manifest_path))
            elif not os.path.isfile(manifest_path):
                problems.append("%s: missing, beside %s" % (manifest_path, gds_path))
            else:
                pairs.append((gds_path, manifest_path))
        for n in names:
            if os.path.splitext(n)[1] not in (".gds", ".manifest"):
                problems.append("%s: unexpected file" % os.path.join(out_dir, n))
        if not pairs:
            problems.append("%s: %s --write wrote no GDS and manifest pair" % (out_dir, binary))
        for p in problems:
            print("MISMATCH " + p)
        failed = run_pairs(pairs) + len(problems)
        if failed:
            return 1
        checks = Problems()
        for gds_path, manifest_path in pairs:
            checks.extend(self_test(gds_path, manifest_path, scratch))
        for c in checks:
            print("SELF-TEST FAILED " + c)
        if checks:
            return 1
        print("gds_readback: %d files agree with their manifests; the self-test reported every wrong manifest"
              % len(pairs))
        return 0
    finally:
        shutil.rmtree(scratch, ignore_errors=True)


def main(argv):
    parser = argparse.ArgumentParser(description="Read-back test of weftpad's GDS writer: read each GDS with KLayout "
                                                 "and compare it with its manifest.")
    parser.add_argument("binary", nargs="?", help="the test_gds executable, run with --write DIR")
    parser.add_argument("--pair", nargs="+", action="append", metavar="PATH", help="GDS MANIFEST [GDS MANIFEST ...]")
    parser.add_argument("--expect-mismatch", nargs="+", action="append", metavar="PATH",
                        help="GDS MANIFEST [...]; succeed only when every pair fails to compare")
    args = parser.parse_args(argv)
    modes = [m for m in (args.binary, args.pair, args.expect_mismatch) if m]
    if len(modes) != 1:
        parser.print_usage(sys.stderr)
        print("gds_readback.py: give one of TEST_GDS, --pair or --expect-mismatch", file=sys.stderr)
        return 2
    if args.binary:
        return run_binary(args.binary)
    if args.pair:
        return 1 if run_pairs(pairs_of(args.pair, "--pair")) else 0
    return run_expect_mismatch(pairs_of(args.expect_mismatch, "--expect-mismatch"))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
