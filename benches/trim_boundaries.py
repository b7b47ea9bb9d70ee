#!/usr/bin/env python3
# =============================================================================
# trim_boundaries.py  trimmed time constant at every code boundary
# =============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

COARSE_STEP = 0.04
COARSE_SCALES = [0.66 + COARSE_STEP * step for step in range(20)]
BISECTIONS = 6
CODES = 8
MIM_LINE = re.compile(r"^(.*\bsky130_fd_pr__cap_mim_m3_1\b)([^$;\n]*)", re.M | re.I)
MIM_SIDE = re.compile(r"\b([wl]=)([0-9.]+)", re.I)

TRIM_BENCH = Path("benches") / "trim.py"
LINKED = ("divreso", "rtl")
DECK_NAME = re.compile(r"""["']([\w.-]+\.spice)["']""")
INCLUDE = re.compile(r'^\.include\s+"?([^"\s]+)"?\s*$', re.I | re.M)
SIGNOFF_FILES = {"header.spice", "cells.spice"}

# =============================================================================
# Scaled copies
# =============================================================================
# The kit draws its sheet resistance and MIM area capacitance with a random
# term, and ngspice keeps the first definition of such a parameter, so the RC
# cannot be moved from the header. Every MIM plate of the filter and replica
# banks is scaled instead, by the square root of the scale on each side, and
# the unchanged trim bench runs on a copy of the project that holds them.
# The extracted netlist gives l before w, so each side is found by its name.
# The copy takes the bench, the decks named in its source and every file
# that they include, so a deck added to the bench is copied with it. An
# absolute include is read in place.


def fail(message):
    print(f"trim boundary bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def scale_plates(text, scale):
    side = math.sqrt(scale)

    def scaled_side(match):
        return f"{match[1]}{float(match[2]) * side:.4f}"

    def scaled_line(match):
        sizes, count = MIM_SIDE.subn(scaled_side, match[2])
        if count != 2:
            fail(f"a MIM plate without both sides: {match[0].strip()}")
        return match[1] + sizes

    return MIM_LINE.sub(scaled_line, text)


def bench_files(root):
    """Project files that the trim bench reads, relative to root: the decks
    of benches/ named in its source and every file that they include."""
    bench = root / TRIM_BENCH
    try:
        decks = set(DECK_NAME.findall(bench.read_text())) - SIGNOFF_FILES
    except OSError as error:
        fail(f"cannot read the trim bench: {error}")
    if not decks:
        fail(f"{TRIM_BENCH} names no deck")

    found = set()
    pending = [bench.parent / name for name in sorted(decks)]
    while pending:
        path = pending.pop()
        try:
            relative = path.resolve().relative_to(root.resolve())
        except ValueError:
            fail(f"the trim bench reads {path}, outside the project")
        if relative in found:
            continue
        try:
            text = path.read_text()
        except OSError as error:
            fail(f"the trim bench reads {relative}, which cannot be read: {error}")
        found.add(relative)
        pending += [path.parent / name for name in INCLUDE.findall(text)
                    if name not in SIGNOFF_FILES and not Path(name).is_absolute()]
    return sorted(found)


def scaled_copy(folder, netlist, scale, root=ROOT):
    copy = folder / "project"
    for relative in [TRIM_BENCH, *bench_files(root)]:
        text = (root / relative).read_text()
        if relative.suffix == ".spice":
            text = scale_plates(text, scale)
        (copy / relative).parent.mkdir(parents=True, exist_ok=True)
        (copy / relative).write_text(text)
    for name in LINKED:
        if not (copy / name).exists():
            (copy / name).symlink_to(root / name)

    cells = folder / "cells.spice"
    text = netlist.read_text()
    if not MIM_LINE.search(text):
        fail(f"{netlist} holds no MIM plate to scale")
    cells.write_text(scale_plates(text, scale))
    return copy, cells


# =============================================================================
# One search and AC at a scale
# =============================================================================

def trim_at(scale, base, netlist, results):
    key = round(scale, 6)
    if key in results:
        return results[key]

    folder = base / f"scale_{key:.6f}"
    folder.mkdir(parents=True, exist_ok=True)
    copy, cells = scaled_copy(folder, netlist, scale)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_NETLIST=str(cells))
    done = subprocess.run([sys.executable, str(copy / "benches" / "trim.py")], cwd=copy,
                          env=environment, capture_output=True, text=True)
    (folder / "trim.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        fail(f"the trim bench failed at plate scale {key:.6f}: {done.stderr.strip()}")

    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    try:
        result = (int(figures["trim_code"]), float(figures["tau_error_pct"]),
                  float(figures["tau_untrimmed_pct"]))
    except (KeyError, ValueError):
        fail(f"the trim bench printed no code or error at plate scale {key:.6f}")
    results[key] = result
    return result


# =============================================================================
# Boundary search
# =============================================================================
# A larger plate makes the RC longer, so the code can only fall
# as the scale rises. Each step between two coarse scales is bisected until
# the two sides lie 1/64 of a coarse step apart, and the last run on each side
# gives the residual of its code at the boundary.
# At typical passives the plates alone carry the RC out to the end
# boundaries, about 30 % from their drawn size, while the kit moves the MIM
# by about 14 % and leaves the rest to the resistors. The replica's own
# capacitance does not scale with the plates, so the sweep weighs it wrongly
# there. A corner of passives high or low narrows the sweep with the
# parameters scale_low and scale_high, and crosses the boundaries at that end
# of the bank with plates near their drawn size.


def coarse_scales(environment):
    """Coarse plate scales, and whether they must cross the whole bank."""
    given = [environment.get(name) for name in ("SIGNOFF_SCALE_LOW", "SIGNOFF_SCALE_HIGH")]
    if given == [None, None]:
        return COARSE_SCALES, True
    try:
        low, high = (float(text) for text in given)
    except (TypeError, ValueError):
        fail(f"scale_low and scale_high must both be numbers, not {given[0]!r} and {given[1]!r}")
    if not 0 < low < high:
        fail(f"the scale range {low:g} to {high:g} is empty or not positive")
    steps = math.ceil((high - low) / COARSE_STEP - 1e-9)
    return [low + (high - low) * step / steps for step in range(steps + 1)], False


def main():
    try:
        base = Path(os.environ["SIGNOFF_DIR"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        for name in ("SIGNOFF_HEADER", "SIGNOFF_VDD"):
            os.environ[name]
    except KeyError as error:
        fail(f"run it through signoff, which sets {error}")

    scales, whole_bank = coarse_scales(os.environ)
    results = {}
    coarse = [(scale, trim_at(scale, base, netlist, results)[0]) for scale in scales]
    codes = [code for _, code in coarse]
    if whole_bank and (codes[0] != CODES - 1 or codes[-1] != 0):
        fail(f"the coarse sweep does not reach both ends of the bank: codes {codes}")
    if any(later > earlier for earlier, later in zip(codes, codes[1:])):
        fail(f"the code rises with the RC in the coarse sweep: codes {codes}")

    boundaries = []
    for (low, low_code), (high, high_code) in zip(coarse, coarse[1:]):
        while low_code != high_code:
            left, right = low, high
            for _ in range(BISECTIONS):
                middle = (left + right) / 2
                if trim_at(middle, base, netlist, results)[0] == low_code:
                    left = middle
                else:
                    right = middle
            right_code = trim_at(right, base, netlist, results)[0]
            if right_code > low_code:
                fail(f"the code rises with the RC near plate scale {right:.4f}")
            boundaries.append((left, right))
            low, low_code = right, right_code

    if whole_bank and len(boundaries) != CODES - 1:
        fail(f"found {len(boundaries)} code boundaries, not {CODES - 1}")
    if not boundaries:
        fail(f"no code boundary between plate scales {scales[0]:g} and {scales[-1]:g}")

    # report
    highest, lowest = [], []
    for left, right in boundaries:
        code_left, error_left, untrimmed_left = trim_at(left, base, netlist, results)
        code_right, error_right, _ = trim_at(right, base, netlist, results)
        print(f"boundary {code_left}|{code_right}: plate scale {left:.4f}..{right:.4f}, "
              f"untrimmed {untrimmed_left:+.2f} %, code {code_left} {error_left:+.3f} %, "
              f"code {code_right} {error_right:+.3f} %")
        highest.append(error_left)
        lowest.append(error_right)
    print(f"runs = {len(results)}")
    print(f"boundary_max_pct = {max(highest):.4f}")
    print(f"boundary_min_pct = {min(lowest):.4f}")
    print(f"boundary_worst_pct = {max(max(highest), -min(lowest)):.4f}")


if __name__ == "__main__":
    main()
