#!/usr/bin/env python3
"""Tabulate every figure that the benches printed at every corner of a crossings run, as reStructuredText."""
import argparse
import csv
import os
import re
import sys
import tomllib

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
ASSIGNMENT = re.compile(r"^\s*[A-Za-z_]\w*\s*=")
LOGS = ("run.log", "post.log", "command.log")


def load_config(path, root):
    """The configuration with its includes, as lists of corners, rows and cells with a layout."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    corners, rows, drawn = [], [], []
    include = config.get("include")
    if include:
        for name in [include] if isinstance(include, str) else include:
            more_corners, more_rows, more_drawn = load_config(os.path.join(root, name), root)
            corners += more_corners
            rows += more_rows
            drawn += more_drawn
    drawn += [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    return corners + config.get("corner", []), rows + config.get("spec", []), drawn


def read_figures(folder):
    """Every 'name = number' that a bench printed in one run folder; later values of a name are kept too."""
    figures = {}
    for log in LOGS:
        path = os.path.join(folder, log)
        if not os.path.exists(path):
            continue
        with open(path, errors="replace") as handle:
            for line in handle:
                match = FIGURE.match(line)
                if match:
                    figures.setdefault(match.group(1), []).append(float(match.group(2)))
                elif ASSIGNMENT.match(line):
                    raise ValueError(f"{path}: unparsed figure: {line.strip()}")
    return figures


def last_error(folder):
    for log in ("post.log", "command.log", "run.log"):
        path = os.path.join(folder, log)
        if not os.path.exists(path):
            continue
        with open(path, errors="replace") as handle:
            lines = [line.strip() for line in handle if line.strip()]
        for line in reversed(lines):
            if re.search(r"error|exception|no decision|failed|not found", line, re.I) or line.startswith("post "):
                return f"{log}: {line[:160]}"
    return "no figure printed"


def bench_error(folder, bench):
    """The last line that a command bench wrote about itself in command.log, other than its CPU time."""
    path = os.path.join(folder, "command.log")
    if not os.path.exists(path):
        return "no command.log"
    with open(path, errors="replace") as handle:
        lines = [line.strip() for line in handle if line.strip()]
    for line in reversed(lines):
        if line.startswith(f"{bench}:") and "CPU seconds" not in line:
            return line[:160]
    return "no figure printed"


def list_table(header, rows):
    """An RST list-table as lines, with a blank line after it."""
    out = [".. list-table::", "   :header-rows: 1", ""]
    out.append(f"   * - {header[0]}")
    out += [f"     - {cell}" for cell in header[1:]]
    for row in rows:
        out.append(f"   * - {row[0]}")
        out += [f"     - {cell}".rstrip() for cell in row[1:]]
    return out + [""]


def statuses(corner_folder):
    """Row name and status from the table that signoff sim left, keyed by the row's about text."""
    path = os.path.join(corner_folder, "spec", "table.md")
    found = {}
    if not os.path.exists(path):
        return found
    with open(path) as handle:
        for line in handle:
            # the about text can hold an escaped pipe (|DNL|)
            cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
            if len(cells) == 8 and cells[0] not in ("Row", "---"):
                found[cells[0]] = cells[7]
    return found


def limit_text(rows):
    parts = []
    for row in rows:
        bounds = []
        if "min" in row:
            bounds.append(f"at least {row['min']:g}")
        if "max" in row:
            bounds.append(f"at most {row['max']:g}")
        if not bounds:
            continue
        text = " and ".join(bounds)
        if row.get("samples"):
            text += f" ({row.get('statistic', 'every sample')} of {row['samples']})"
        if row.get("stretch"):
            text += " (stretch)"
        parts.append(text)
    return ", ".join(dict.fromkeys(parts))


def fails(value, rows):
    for row in rows:
        if row.get("stretch") or row.get("samples"):
            continue
        if "max" in row and value > row["max"]:
            return True
        if "min" in row and value < row["min"]:
            return True
    return False


def worst(values, rows):
    """The value that a row would judge: the largest under a max, the smallest under a min, else the last."""
    for row in rows:
        if "max" in row:
            return max(values)
        if "min" in row:
            return min(values)
    return values[-1]


def cell(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000 or abs(value) < 0.01:
        return f"{value:.3g}"
    return f"{value:.4g}"


def run_stamp(out):
    """The commit and date that a make target wrote beside its runs, as words for the record."""
    commit, dirty, date = "unknown", "0", "unknown"
    stamp = os.path.join(out, "run_stamp")
    if os.path.exists(stamp):
        with open(stamp) as handle:
            commit, dirty, date = (handle.read().split() + ["", "", ""])[:3]
    return f"commit {commit}" + (" with uncommitted changes" if dirty not in ("", "0") else ""), date


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("config")
    parser.add_argument("out")
    parser.add_argument("command")
    parser.add_argument("--title", default="Crossings")
    args = parser.parse_args(argv)

    root = os.getcwd()
    all_corners, rows, drawn = load_config(args.config, root)
    with open(args.config, "rb") as handle:
        own = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    corners = [name for name in own if os.path.isdir(os.path.join(args.out, name))]
    if not corners:
        sys.exit(f"collect_crossings: no corner folder under {args.out}")
    described = {corner["name"]: corner for corner in all_corners}

    by_figure = {}
    for row in rows:
        by_figure.setdefault(row["figure"], []).append(row)

    # figures and gaps per bench and corner
    table, gaps, benches = {}, [], []
    for corner in corners:
        spec = os.path.join(args.out, corner, "spec")
        for bench in sorted(os.listdir(spec)):
            folder = os.path.join(spec, bench, corner)
            if not os.path.isdir(folder):
                continue
            if bench not in benches:
                benches.append(bench)
            figures = read_figures(folder)
            if not figures:
                gaps.append((bench, corner, last_error(folder).replace(folder + os.sep, "")))
            for name, values in figures.items():
                key = f"{bench}.{name}"
                table.setdefault(key, {})[corner] = worst(values, by_figure.get(key, []))

    # signoff's own verdict on each row
    names = {row.get("about", row["name"]): row["name"] for row in rows}
    verdicts, unjudged = {}, []
    untabled = [corner for corner in corners if not os.path.exists(os.path.join(args.out, corner, "spec", "table.md"))]
    for corner in corners:
        for about, status in statuses(os.path.join(args.out, corner)).items():
            verdicts.setdefault(names.get(about, about), {})[corner] = status
            if not status.startswith("met"):
                unjudged.append((names.get(about, about), corner, status))

    tree, date = run_stamp(args.out)

    out = []
    title = args.title
    out += [title, "=" * len(title), ""]
    out.append(
        f"Generated by scripts/collect_crossings.py from `{args.command}`, run on {tree} on {date}, "
        f"on the extracted netlists of the drawn leaves ({', '.join(drawn)}) and the SPICE netlists, "
        "with junction areas, of the levels above them and of the sequencer's kit cells. Each corner was "
        "one `signoff sim` run of "
        f"{args.config} with its own output folder. A figure outside a limit of the specification is "
        "marked FAIL, an empty cell is a figure that the bench did not print at that corner, and a "
        "figure without a limit is printed by the bench for the record.")
    out.append("")

    out += ["Corners", "-------", "", ".. list-table::", "   :header-rows: 1", ""]
    out += ["   * - Corner", "     - Process", "     - vdda (V)", "     - Temperature (C)", "     - Resistors and capacitors"]
    for name in corners:
        corner = described.get(name, {})
        out += [f"   * - {name}", f"     - {corner.get('process', '')}", f"     - {corner.get('vdd', '')}",
                f"     - {corner.get('temp', '')}", f"     - {corner.get('res', 'typical')}"]
    out.append("")

    out += ["Figures", "-------", "", ".. list-table::", "   :header-rows: 1", ""]
    out += ["   * - Figure", "     - Limit"] + [f"     - {name}" for name in corners]
    failures = []
    for bench in benches:
        for key in sorted(k for k in table if k.startswith(bench + ".")):
            limits = by_figure.get(key, [])
            out += [f"   * - {key}", f"     - {limit_text(limits)}".rstrip()]
            for corner in corners:
                value = table[key].get(corner)
                if value is None:
                    out.append("     -")
                    continue
                text = cell(value)
                if fails(value, limits):
                    text += " FAIL"
                    failures.append((key, corner, text))
                out.append(f"     - {text}")
    out.append("")

    out += ["Rows", "----", "", "The verdict of `signoff sim` on each row of the specification that these benches feed.", ""]
    out += [".. list-table::", "   :header-rows: 1", ""]
    out += ["   * - Row"] + [f"     - {name}" for name in corners]
    for name, by_corner in verdicts.items():
        out.append(f"   * - {name}")
        out += [f"     - {by_corner.get(corner, '')}".rstrip() for corner in corners]
    out.append("")

    out += ["Failures", "--------", ""]
    broken = failures or gaps or unjudged or untabled
    if not broken:
        out += ["Every figure with a limit met it at every corner.", ""]
    for key, corner, text in failures:
        out.append(f"- {key} at {corner}: {text.replace(' FAIL', '')}, outside its limit.")
    for bench, corner, reason in gaps:
        out.append(f"- {bench} at {corner} printed no figure ({reason}).")
    for name, corner, status in unjudged:
        out.append(f"- The row {name} at {corner}: {status}.")
    for corner in untabled:
        out.append(f"- `signoff sim` left no table of rows at {corner}.")
    if broken:
        out.append("")
    sys.stdout.write("\n".join(out))
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
