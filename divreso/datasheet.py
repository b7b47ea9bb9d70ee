# =============================================================================
# datasheet.py  result tables of the datasheet from sign-off values
# =============================================================================

import argparse
import csv
import itertools
import math
import sys
import tomllib
from pathlib import Path

from divreso import MeasurementError

CONFIGS = ("divreso", "resonator", "crossings")
SOURCES = {"model": "model", "extracted": "extracted", "schematic": "schematic"}
BENCH_SOURCES = {"logic": "RTL", "flow": "routed logic"}


def read_config(path):
    """Corners and rows of a configuration with the files it includes."""
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None
    included = config.get("include", [])
    if isinstance(included, str):
        included = [included]
    corners = list(config.get("corner", []))
    rows = list(config.get("spec", []))
    for name in included:
        inner_corners, inner_rows = read_config(path.parent.parent / name)
        corners = inner_corners + corners
        rows = inner_rows + rows
    return corners, rows


def read_drawn(path):
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None
    return drawn_benches(config, path.parent.parent)


def read_values(path):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
                raise MeasurementError(f"{path}: not a values table (columns {reader.fieldnames})")
            values = []
            for number, line in enumerate(reader, start=2):
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise MeasurementError(f"{path}, line {number}: value {line['value']!r} is not a number") from None
                values.append((line["row"], line["where"], value, line["unit"], line["netlist"]))
    except FileNotFoundError:
        raise MeasurementError(f"{path}: missing, the configuration did not run") from None
    if not values:
        raise MeasurementError(f"{path}: holds no values")
    return values


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    text = ", ".join(parts) if parts else "reported"
    return text + (" (stretch)" if row.get("stretch") else "")


def where_corner(where):
    """Corner of a values.csv place: "tt", "tt sample 3", "tt fclk=8000000.0"
    or "tt, sigma of 20 samples"."""
    return where.split(",")[0].split()[0]


def where_params(where):
    """Parameters of a values.csv place, {"fclk": 8e6} for "tt fclk=8000000.0"."""
    params = {}
    for word in where.split(",")[0].split()[1:]:
        name, equals, value = word.partition("=")
        if not equals:
            continue
        try:
            params[name] = float(value)
        except ValueError:
            raise MeasurementError(f"place {where!r}: {word!r} is not name=number") from None
    return params


def row_settings(row):
    """Each combination of a row's at values, or one empty one."""
    at = row.get("at", {})
    names = sorted(at)
    lists = [at[name] if isinstance(at[name], list) else [at[name]] for name in names]
    return [dict(zip(names, (float(value) for value in values))) for values in itertools.product(*lists)]


def setting_text(setting):
    parts = []
    for name, value in setting.items():
        parts.append(f"{value / 1e6:g} MHz" if name == "fclk" else f"{name} {value:g}")
    return ", ".join(parts)


def cell_text(entries):
    if not entries:
        return "not run"
    numbers = [value for value, _ in entries]
    if len(numbers) == 1:
        return f"{numbers[0]:.4g}"
    return f"{min(numbers):.4g} to {max(numbers):.4g} ({len(numbers)})"


def drawn_benches(config, root):
    """Benches that simulate a cell drawn in the configuration.

    signoff marks a run "schematic" while any of its cells is one, so the
    drawn core's rows are told apart here: a deck that names the cell, or a
    command that lists it.
    """
    drawn = {cell["name"] for cell in config.get("cell", []) if "layout" in cell}
    benches = set()
    for bench in config.get("bench", []):
        cells = bench.get("cell", [])
        cells = [cells] if isinstance(cells, str) else cells
        text = ""
        if "deck" in bench:
            try:
                text = (root / bench["deck"]).read_text()
            except OSError as error:
                raise MeasurementError(f"{bench['deck']}: cannot be read ({error})") from None
        if drawn & set(cells) or any(name in text for name in drawn):
            benches.add(bench["name"])
    return benches


def source_text(row, entries, drawn=()):
    if row["figure"].startswith("model."):
        return "model"
    bench = row["figure"].split(".")[0]
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    if bench in drawn and entries:
        return "extracted"
    kinds = sorted({SOURCES.get(netlist, netlist) for _, netlist in entries})
    return ", ".join(kinds) if kinds else "not run"


def config_table(name, corners, rows, values, drawn=()):
    corner_names = [corner["name"] for corner in corners]
    header = ["Row", "Limit", "Unit"] + corner_names + ["Source"]
    body = []
    for row in rows:
        for setting in row_settings(row):
            name = row["name"] + (f" ({setting_text(setting)})" if setting else "")
            cells = [name, limit_text(row), row.get("unit", "")]
            found = []
            for corner in corner_names:
                if "corners" in row and corner not in row["corners"]:
                    cells.append("")
                    continue
                entries = [(value, netlist) for row_name, where, value, _, netlist in values
                           if row_name == row["name"] and where_corner(where) == corner
                           and where_params(where) == setting]
                found += entries
                cells.append(cell_text(entries))
            cells.append(source_text(row, found, drawn))
            body.append(cells)
    return header, body


# -----------------------------------------------------------------------------
# Figures by clock rate
# -----------------------------------------------------------------------------
# Each line names the row that holds the figure at 4 MHz and the row that
# holds it at 2 and 8 MHz, the worst end, and the factor to the table's unit
# at a clock fclk.
RATES = (2e6, 4e6, 8e6)
RATE_LINES = (
    ("Peak SNDR, band fclk/80 (dB)", "sndr_peak", "sndr_peak_rates", min, lambda fclk: 1),
    ("Dynamic range (dB)", "dynamic_range", "dynamic_range_rates", min, lambda fclk: 1),
    ("In-band noise, scaled to 50 kHz (uV rms)", "input_noise", "rate_input_noise", max, lambda fclk: 1),
    ("Loop crossing over the clock", "opamp_ugbw", "rate_loop_crossing", min, lambda fclk: 1e6 / fclk),
    ("Phase margin (deg)", "opamp_pm", "rate_loop_pm", min, lambda fclk: 1),
    ("Reset release (clocks)", "reset_release", ("reset_release_2m", "reset_release_8m"), max,
     lambda fclk: 1),
    ("Power at tt (uW)", "power", "power_rates", max, lambda fclk: 1),
    ("SNDR in 50 kHz at OSR 80 (dB)", None, "sndr_osr80_stretch", min, lambda fclk: 1),
)


def rate_values(values, row_name, fclk, pick):
    found = [(value, netlist) for name, where, value, _, netlist in values
             if name == row_name and where_params(where).get("fclk", 4e6) == fclk]
    if not found:
        return None
    return pick(value for value, _ in found)


def rate_table(values):
    """Worst figure at each rate from the rows that hold it, with the Schreier
    figure of merit from the worst SNDR and the power at tt."""
    header = ["Figure"] + [f"{fclk / 1e6:g} MHz" for fclk in RATES]
    body, by_rate = [], {}
    for label, own, others, pick, factor in RATE_LINES:
        cells = [label]
        for fclk in RATES:
            if fclk == 4e6 and own is None or fclk < 4e6 and label.startswith("SNDR in 50 kHz"):
                cells.append("")
                continue
            if fclk == 4e6:
                name = own
            elif isinstance(others, tuple):
                name = others[0] if fclk < 4e6 else others[1]
            else:
                name = others
            value = rate_values(values, name, fclk, pick)
            if value is not None and name == "reset_release":
                value *= fclk * 1e-6
            elif value is not None and name == "power_rates":
                value *= fclk / 4e6
            elif value is not None:
                value *= factor(fclk) if name == own else 1
            by_rate[label, fclk] = value
            cells.append("not run" if value is None else f"{value:.4g}")
        body.append(cells)
    cells = ["Schreier figure of merit (dB)"]
    for fclk in RATES:
        sndr, power = by_rate[RATE_LINES[0][0], fclk], by_rate["Power at tt (uW)", fclk]
        if sndr is None or power is None or power <= 0:
            cells.append("not run")
            continue
        cells.append(f"{sndr + 10 * math.log10(fclk / 80 / (power * 1e-6)):.4g}")
    body.append(cells)
    return header, body


def rst_table(title, header, body):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines)


def read_parameters(path):
    """name = value lines of a model parameter file, comments left out."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: missing, the model bench did not run there") from None
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        name, equals, value = line.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: {line!r} is not 'name = number'") from None
        if not equals:
            raise MeasurementError(f"{path}, line {number}: {line!r} is not 'name = number'")
    if not values:
        raise MeasurementError(f"{path}: holds no parameters")
    return values


def parameter_table(folder, corners):
    by_corner = {corner: read_parameters(folder / corner / "model_parameters.txt") for corner in corners}
    names = list(by_corner[corners[0]])
    for corner, values in by_corner.items():
        if list(values) != names:
            raise MeasurementError(f"model parameters at {corner} differ in their names from {corners[0]}")
    header = ["Parameter"] + list(corners)
    body = [[name] + [f"{by_corner[corner][name]:.4g}" for corner in corners] for name in names]
    return header, body


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m divreso.datasheet",
                                     description="Write the datasheet's result tables from signoff's values.")
    parser.add_argument("signoff", help="signoff's output folder (build/signoff)")
    parser.add_argument("output", help="reStructuredText file to write")
    parser.add_argument("--run", required=True, help="the run that made the values, as the tables name it")
    parser.add_argument("--root", default=".", help="project root holding signoff/")
    arguments = parser.parse_args(argv)

    root = Path(arguments.root)
    parts = [f".. Generated by python3 -m divreso.datasheet from the values of {arguments.run}.",
             ".. Edit the generator, not this file.", ""]
    try:
        for name in CONFIGS:
            corners, rows = read_config(root / "signoff" / f"{name}.toml")
            values = read_values(Path(arguments.signoff) / name / "spec" / "values.csv")
            drawn = read_drawn(root / "signoff" / f"{name}.toml")
            header, body = config_table(name, corners, rows, values, drawn)
            parts += [rst_table(f"{name} ({arguments.run})", header, body), ""]
            if name == "divreso":
                header, body = rate_table(values)
                parts += [rst_table(f"figures by clock rate, worst corner ({arguments.run})", header, body), ""]
                model_corners = [corner["name"] for corner in corners]
                header, body = parameter_table(Path(arguments.signoff) / name / "spec" / "model", model_corners)
                parts += [rst_table(f"model parameters ({arguments.run})", header, body), ""]
    except MeasurementError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text("\n".join(parts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
