"""Evaluation tables"""

import json
import math


def _point(point):
    return " ".join(f"{name}={value}" for name, value in point) or "-"


def _number(value):
    return "-" if value is None else f"{value:.4g}"


def kind(bound):
    if bound.kind == "target":
        return "target"
    return "stretch" if bound.row is not None and bound.row.stretch else "binding"


def rows(outcomes):
    """One dict per row or target: its worst value, the corner and point that bound it, and the margin."""
    found = []
    for outcome in outcomes:
        worst = outcome.worst
        found.append({
            "name": outcome.bound.name, "kind": kind(outcome.bound), "figure": outcome.bound.figure,
            "min": outcome.bound.min, "max": outcome.bound.max, "worst": worst.value, "corner": worst.corner,
            "at": _point(worst.point), "margin": None if math.isinf(worst.margin) else worst.margin,
            "met": worst.margin >= 0, "note": worst.note,
        })
    return found


def text(outcomes, feasible):
    lines = [f"{'row':28} {'kind':8} {'worst':>10} {'corner':6} {'at':10} {'margin':>8}  status"]
    for row in rows(outcomes):
        margin = "-" if row["margin"] is None else f"{row['margin']:.3f}"
        status = "met" if row["met"] else "MISSED"
        if row["worst"] is None and row["note"].startswith(("the block has no bench", "a layout figure")):
            status = "not scored"
        if row["note"]:
            status += f" ({row['note']})"
        lines.append(f"{row['name']:28} {row['kind']:8} {_number(row['worst']):>10} {row['corner'] or '-':6} {row['at']:10} {margin:>8}  {status}")
    lines.append(f"feasible over the search rows and targets: {'yes' if feasible else 'no'}")
    return "\n".join(lines)


def as_json(outcomes, feasible):
    return json.dumps({"feasible": feasible, "rows": rows(outcomes)}, indent=2)
