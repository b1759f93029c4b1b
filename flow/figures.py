#!/usr/bin/env python3
import math
import sys

CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
DERATES = {"-early": 0.95, "-late": 1.05}

# An unconstrained corner reports an infinite slack, so any slack beyond this
# counts as not found.
SLACK_LIMIT_NS = 1000.0

# Read power is taken at the flow's slow corner (ss, 1.60 V, -40 C), with the
# flow's default switching activity at the 25 MHz clock of the SDC.
POWER_SECTION = "finish report_power"
POWER_CORNER = "slow"
POWER_COLUMNS = ("internal", "switching", "leakage")


class FigureError(Exception):
    pass


def read_lines(path):
    try:
        with open(path) as report:
            return report.read().splitlines()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}")


# FLOW FIGURES REPORT
def read_figures(path):
    slacks = {}
    antenna_nets = None
    for number, line in enumerate(read_lines(path), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        where = f"{path}:{number}"
        if len(fields) == 3 and fields[0] in CORNERS and fields[1] in SLACKS:
            key = (fields[0], fields[1])
            if key in slacks:
                raise FigureError(f"{where}: second {fields[1]} for {fields[0]}")
            slacks[key] = parse_slack(fields[2], where)
        elif len(fields) == 2 and fields[0] == "antenna_nets" and fields[1].isdigit():
            if antenna_nets is not None:
                raise FigureError(f"{where}: second antenna_nets")
            antenna_nets = int(fields[1])
        else:
            raise FigureError(f"{where}: unparsed line: {text}")
    return slacks, antenna_nets


def parse_slack(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{where}: slack is not a number: {text}")
    if not math.isfinite(value) or abs(value) > SLACK_LIMIT_NS:
        raise FigureError(f"{where}: no constrained path, slack {text}")
    return value


def worst_slack(slacks, name, path):
    missing = [corner for corner in CORNERS if (corner, name) not in slacks]
    if missing:
        raise FigureError(f"{path}: no {name} for corner {', '.join(missing)}")
    return min(slacks[(corner, name)] for corner in CORNERS)


# DETAILED ROUTER DRC REPORT
# Each violation is a "violation type:" line followed by indented lines, one
# of which gives its bounding box. An empty report means a clean database.
def count_drc(path):
    count = 0
    boxes = 0
    for number, line in enumerate(read_lines(path), 1):
        where = f"{path}:{number}"
        if line.startswith("violation type:"):
            if count != boxes:
                raise FigureError(f"{where}: violation {count} has no bbox")
            count += 1
        elif line[:1].isspace() and line.strip():
            if count == 0:
                raise FigureError(f"{where}: detail ahead of any violation")
            if line.strip().startswith("bbox = "):
                boxes += 1
                if boxes > count:
                    raise FigureError(f"{where}: second bbox for one violation")
        elif line.strip():
            raise FigureError(f"{where}: unparsed line: {line.strip()}")
    if count != boxes:
        raise FigureError(f"{path}: violation {count} has no bbox")
    return count


# FINAL REPORT POWER
# ORFS writes one report_power table a corner into the finish report, each
# headed "Corner: NAME", with powers in watts to three digits. The parts must
# add up to the total within that rounding.
def power_section(path):
    lines = read_lines(path)
    starts = [number for number, line in enumerate(lines) if line.strip() == POWER_SECTION]
    if not starts:
        raise FigureError(f"{path}: no {POWER_SECTION} section")
    if len(starts) > 1:
        raise FigureError(f"{path}:{starts[1] + 1}: second {POWER_SECTION} section")
    section = []
    for number in range(starts[0] + 1, len(lines)):
        if lines[number].startswith("===="):
            break
        section.append((number + 1, lines[number]))
    return section


def corner_table(path, section, corner):
    tables = {}
    current = None
    for number, line in section:
        fields = line.split()
        if fields[:1] == ["Corner:"]:
            if len(fields) != 2:
                raise FigureError(f"{path}:{number}: unparsed corner line: {line.strip()}")
            current = fields[1]
            if current in tables:
                raise FigureError(f"{path}:{number}: second power table for {current}")
            tables[current] = []
        elif current is not None:
            tables[current].append((number, line))
    if corner not in tables:
        raise FigureError(f"{path}: no power table for corner {corner}")
    return tables[corner]


def read_power_uw(path):
    table = corner_table(path, power_section(path), POWER_CORNER)
    if not any(line.split()[-2:] == ["Power", "(Watts)"] for _, line in table):
        raise FigureError(f"{path}: power table for {POWER_CORNER} is not in watts")
    totals = [(number, line) for number, line in table if line.split()[:1] == ["Total"]]
    if not totals:
        raise FigureError(f"{path}: no Total row for {POWER_CORNER}")
    if len(totals) > 1:
        raise FigureError(f"{path}:{totals[1][0]}: second Total row for {POWER_CORNER}")
    number, line = totals[0]
    where = f"{path}:{number}"
    fields = line.split()
    if len(fields) != 6 or fields[5] != "100.0%":
        raise FigureError(f"{where}: unparsed Total row: {line.strip()}")
    try:
        values = [float(text) for text in fields[1:5]]
    except ValueError:
        raise FigureError(f"{where}: power is not a number: {line.strip()}")
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise FigureError(f"{where}: power out of range: {line.strip()}")
    *parts, total = values
    if total <= 0:
        raise FigureError(f"{where}: no power in the Total row")
    if abs(sum(parts) - total) > 0.01 * total:
        raise FigureError(f"{where}: {', '.join(POWER_COLUMNS)} do not add up to the total")
    return total * 1e6


# DERATE OF THE FINAL SESSION
def check_derate(path):
    found = {}
    for line in read_lines(path):
        fields = line.split()
        if fields[:1] != ["set_timing_derate"]:
            continue
        if len(fields) == 3 and fields[1] in DERATES:
            try:
                found[fields[1]] = float(fields[2])
            except ValueError:
                raise FigureError(f"{path}: unparsed derate: {line.strip()}")
    for flag, value in DERATES.items():
        if flag not in found or not math.isclose(found[flag], value, abs_tol=1e-6):
            raise FigureError(f"{path}: no set_timing_derate {flag} {value} on the whole design")


def main(arguments):
    if len(arguments) != 4:
        print("usage: figures.py FIGURES_REPORT DRC_REPORT FINAL_SDC FINAL_REPORT", file=sys.stderr)
        return 2
    figures_path, drc_path, sdc_path, final_path = arguments
    errors = []
    lines = []

    try:
        slacks, antenna_nets = read_figures(figures_path)
    except FigureError as error:
        errors.append(str(error))
        slacks, antenna_nets = None, None

    try:
        check_derate(sdc_path)
        derated = True
    except FigureError as error:
        errors.append(str(error))
        derated = False

    # SLACK FIGURES
    if slacks is not None and derated:
        for name in SLACKS:
            try:
                lines.append(f"{name} = {worst_slack(slacks, name, figures_path):.4f}")
            except FigureError as error:
                errors.append(str(error))

    # VIOLATION FIGURE
    try:
        drc_count = count_drc(drc_path)
    except FigureError as error:
        errors.append(str(error))
        drc_count = None
    if slacks is not None and antenna_nets is None:
        errors.append(f"{figures_path}: no antenna_nets line")
    if drc_count is not None and antenna_nets is not None:
        lines.append(f"violations = {drc_count + antenna_nets}")

    # POWER FIGURE
    try:
        lines.append(f"read_power_uw = {read_power_uw(final_path):.1f}")
    except FigureError as error:
        errors.append(str(error))

    for message in errors:
        print(f"figures: {message}", file=sys.stderr)
    for line in lines:
        print(line)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
