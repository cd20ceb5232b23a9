#!/usr/bin/env python3
# Stage 1 layout report

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "tda_stage1.spice"
GDS = ROOT / "build" / "layout" / "tda_stage1.gds"

FEMTO = 1e-15

# Pair budgets of the extracted mismatch (fF), each about 0.1 ps of offset at ss_cold.
# A pair without a budget is printed for reading only.
SIDES = (("xa1", "xb1"), ("xa2", "xb2"))


def halves(net, name, budget=None):
    return [(f"{name}, side {side}", f"{half_a}_{net}", f"{half_b}_{net}", budget)
            for side, (half_a, half_b) in enumerate(SIDES, start=1)]


PAIRS = (
    halves("c", "clamp output", 0.02)
    + [("latch node Q", "qa", "qb", 0.04), ("latch node QB", "qba", "qbb", 0.04)]
    + halves("set", "set input", 0.04)
    + halves("fall_s", "short-path fall node", 0.06)
    + halves("fall_l", "long-path fall node", 0.08)
    + halves("reset", "reset input", 0.08)
    + halves("early", "early tap")
    + halves("xshort_n1", "short-path first node")
    + halves("xlong_n1", "long-path first node")
    + halves("short", "short-path output")
    + [("long output, side 1", "lp_1", "ln_1", None), ("long output, side 2", "lp_2", "ln_2", None)]
    + halves("xfilter_x", "filter node")
    + halves("done", "filter done")
    + [("input", "IN_P", "IN_N", None), ("output", "OUT_P", "OUT_N", None)]
)

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class ReportError(Exception):
    pass


def parse_value(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(text)
    number = float(match.group(1))
    if match.group(2):
        number *= SCALE[match.group(2).lower()]
    return number


def logical_lines(text):
    """Join SPICE continuation lines, keeping the number of each line's first physical line."""
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if not joined:
                raise ReportError(f"line {number}: continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line))
    return joined


def wiring(path):
    """Sum the capacitors of a flat extracted netlist per net (F), keyed by lower-case net name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"no extracted netlist at {path}")
    totals, names = {}, {}
    cells, count = [], 0
    cell = None
    for number, line in logical_lines(path.read_text()):
        if not line or line.startswith("*"):
            continue
        word = line.split()[0].lower()
        if word == ".subckt":
            cell = line.split()[1] if len(line.split()) > 1 else ""
            continue
        if word == ".ends":
            cell = None
            continue
        if not word.startswith("c"):
            continue

        # Check the capacitor line
        fields = line.split()
        if len(fields) != 4:
            raise ReportError(f"{path}:{number}: capacitor line not understood: {line}")
        name, first, second, text = fields
        try:
            value = parse_value(text)
        except ValueError:
            raise ReportError(f"{path}:{number}: capacitor {name} has no readable value: {text}") from None
        if value < 0:
            raise ReportError(f"{path}:{number}: capacitor {name} is negative: {text}")
        if first.lower() == second.lower():
            raise ReportError(f"{path}:{number}: capacitor {name} joins net {first} to itself")
        if cell not in cells:
            cells.append(cell)

        # Count it on both nets
        for net in (first, second):
            key = net.lower()
            totals[key] = totals.get(key, 0.0) + value
            names.setdefault(key, net)
        count += 1
    if count == 0:
        raise ReportError(f"{path}: no capacitor lines")
    if len(cells) > 1:
        listed = ", ".join(name or "(top level)" for name in cells)
        raise ReportError(f"{path}: capacitors in more than one cell ({listed}); a flat netlist is expected")
    return totals, names, count, cells[0]


def layout_area(path, cell_name=None):
    """Top cell name, width and height (um) of the bounding box of a GDS's top cell."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"no GDS at {path}")
    import gdstk

    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except Exception as error:
        raise ReportError(f"{path}: not readable as GDS ({error})") from None
    if cell_name:
        found = [cell for cell in library.cells if cell.name == cell_name]
        if not found:
            raise ReportError(f"{path}: no cell {cell_name}")
        cell = found[0]
    else:
        tops = library.top_level()
        if len(tops) != 1:
            listed = ", ".join(sorted(top.name for top in tops)) or "none"
            raise ReportError(f"{path}: expected one top cell, found {len(tops)} ({listed}); name one with --cell")
        cell = tops[0]
    box = cell.bounding_box()
    if box is None:
        raise ReportError(f"{path}: top cell {cell.name} is empty")
    (x0, y0), (x1, y1) = box
    return cell.name, x1 - x0, y1 - y0


def report(totals, names, rows):
    """Rows of (label, net A, net B, A fF, B fF, A-B fF, budget, over) for every pair."""
    missing = [net for _, net_a, net_b, _ in rows for net in (net_a, net_b) if net.lower() not in totals]
    if missing:
        raise ReportError("no capacitor on net " + ", ".join(missing)
                          + " (missing from the extraction or misnamed)")
    lines = []
    for label, net_a, net_b, budget in rows:
        value_a = totals[net_a.lower()] / FEMTO
        value_b = totals[net_b.lower()] / FEMTO
        difference = value_a - value_b
        over = budget is not None and abs(difference) > budget
        lines.append((label, names[net_a.lower()], names[net_b.lower()], value_a, value_b, difference,
                      budget, over))
    return lines


def print_table(lines):
    print(f"{'pair':<30} {'net A':<12} {'net B':<12} {'A fF':>9} {'B fF':>9} {'A-B fF':>9} {'budget fF':>10}")
    for label, net_a, net_b, value_a, value_b, difference, budget, over in lines:
        limit = f"{budget:10.3f}" if budget is not None else f"{'-':>10}"
        mark = "  OVER" if over else ""
        print(f"{label:<30} {net_a:<12} {net_b:<12} {value_a:9.4f} {value_b:9.4f} {difference:+9.4f} {limit}{mark}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring capacitance of the matched pairs of stage 1, and its area.")
    parser.add_argument("--netlist", default=str(NETLIST), help="extracted flat netlist")
    parser.add_argument("--gds", default=str(GDS), help="layout")
    parser.add_argument("--cell", help="cell to measure (default: the GDS's one top cell)")
    parser.add_argument("--no-fail", action="store_true", help="print only, exit 0 on a pair over budget")
    arguments = parser.parse_args(argv)

    try:
        # Read the extraction
        print(f"layout_report: reading {arguments.netlist}")
        totals, names, count, cell = wiring(arguments.netlist)
        print(f"layout_report: {count} capacitors on {len(totals)} nets in cell {cell or '(top level)'}")
        lines = report(totals, names, PAIRS)

        # Read the layout
        print(f"layout_report: reading {arguments.gds}")
        top, width, height = layout_area(arguments.gds, arguments.cell)
    except ReportError as error:
        print(f"layout_report: error: {error}", file=sys.stderr)
        return 2

    # Print the pairs and the area
    print()
    print("Wiring capacitance of each net of IN_P (A) and IN_N (B), every capacitor counted on both its nets,")
    print("from the extracted layout")
    print()
    print_table(lines)
    print()
    print(f"area of {top}: {width:.3f} um by {height:.3f} um, {width * height:.1f} um^2 (bounding box, drawn layout)")

    over = [line for line in lines if line[7]]
    budgeted = sum(1 for line in lines if line[6] is not None)
    print(f"layout_report: {len(over)} of {budgeted} budgeted pairs over budget")
    if over and not arguments.no_fail:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
