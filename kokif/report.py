"""Sizing report"""

import json
import math
from collections import Counter
from pathlib import Path

from optuna.trial import TrialState

from . import evaluate, search

ROW_KEYS = ("name", "worst", "corner", "at", "margin", "met")


class ReportError(Exception):
    pass


def load(storage, name):
    """The study in a storage, or ReportError when it is missing or garbled."""
    try:
        return search.load_study(storage, name)
    except search.SearchError as error:
        raise ReportError(str(error)) from None


def _check(trial):
    rows = trial.user_attrs.get("bounds")
    if rows is None:
        return
    if not isinstance(rows, list) or not all(isinstance(row, dict) and all(key in row for key in ROW_KEYS) for row in rows):
        raise ReportError(f"trial {trial.number}: its bounds attribute is garbled")
    for row in rows:
        if row["margin"] is not None and not isinstance(row["margin"], (int, float)):
            raise ReportError(f"trial {trial.number}: the margin of {row['name']} is not a number")
    if not isinstance(trial.user_attrs.get("skipped", {}), dict) or not isinstance(trial.user_attrs.get("ran", []), list):
        raise ReportError(f"trial {trial.number}: its bench attributes are garbled")
    for key in ("simulations", "ngspice_seconds"):
        value = trial.user_attrs.get(key, 0)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ReportError(f"trial {trial.number}: its {key} attribute is not a number")


def _margin(row):
    return -math.inf if row["margin"] is None else row["margin"]


def _rows(best, block):
    """The best trial's rows in the block's order; a row without a bench of the block is listed as not scored."""
    found = {row["name"]: row for row in search.bounds_of(best, search=False)}
    if block is None:
        return list(found.values())
    rows = []
    for bound in block.rows() + block.targets:
        if bound.name in found:
            rows.append(found[bound.name])
            continue
        searched = bound in block.bounds()
        if bound.bench in block.benches:
            note = "not recorded for this trial"
        elif bound.value_name in evaluate.LAYOUT_FIGURES:
            note = "not scored, because kokif does not measure layout figures"
        else:
            note = f"not scored, because the block has no bench {bound.bench}"
        rows.append({"name": bound.name, "figure": bound.figure, "worst": None, "corner": "", "at": "-",
                     "margin": None, "met": False, "search": searched, "note": note})
    return rows


def _best_reached(name, trials):
    """The largest margin that any trial reached on one row, with the trial that reached it."""
    best = None
    for trial in trials:
        for row in search.bounds_of(trial, search=False):
            if row["name"] == name and (best is None or _margin(row) > _margin(best[1])):
                best = (trial.number, row)
    if best is None:
        return {"name": name, "trial": None, "best": None, "corner": "", "at": "-", "margin": None}
    number, row = best
    return {"name": name, "trial": number, "best": row["worst"], "corner": row["corner"], "at": row["at"],
            "margin": row["margin"], "note": row.get("note", "")}


def collect(study, block=None, storage=""):
    """Everything that report.md and report.json show, as plain data."""
    trials = study.get_trials(deepcopy=False)
    for trial in trials:
        _check(trial)
    listed = study.user_attrs.get("failed_on_start", [])
    if not isinstance(listed, list) or not all(isinstance(entry, dict) for entry in listed):
        raise ReportError(f"study {study.study_name}: its list of trials failed on start is garbled")
    interruptions = study.user_attrs.get("interruptions", [])
    if not isinstance(interruptions, list) or not all(isinstance(entry, dict) and isinstance(entry.get("trials"), list)
                                                      for entry in interruptions):
        raise ReportError(f"study {study.study_name}: its list of interruptions is garbled")
    scored = [trial for trial in trials if trial.state == TrialState.COMPLETE and search.bounds_of(trial, search=False)]
    states = Counter(trial.state.name.lower() for trial in trials)
    data = {
        "study": study.study_name,
        "storage": str(storage),
        "block": study.user_attrs.get("block", block.name if block else None),
        "command": study.user_attrs.get("command"),
        "seed": study.user_attrs.get("seed"),
        "budget": study.user_attrs.get("budget"),
        "trials": {"finished": sum(search.ended(trial) for trial in trials),
                   "interrupted": sum(bool(trial.user_attrs.get("interrupted")) for trial in trials),
                   "feasible": sum(search.is_feasible(trial) for trial in trials),
                   **{state: states.get(state, 0) for state in ("complete", "pruned", "fail", "running", "waiting")}},
        "best": None,
        "unmet": [],
        "benches": {},
        "failed_on_start": [],
        "interruptions": interruptions,
        "stopped": [{"trial": trial.number, "reason": trial.user_attrs["interrupted"],
                     "simulations": trial.user_attrs.get("simulations", 0),
                     "ngspice_seconds": trial.user_attrs.get("ngspice_seconds", 0.0)}
                    for trial in trials if trial.user_attrs.get("interrupted")],
        "failed": [{"trial": trial.number, "error": trial.user_attrs.get("error", "")}
                   for trial in trials if trial.state == TrialState.FAIL and not trial.user_attrs.get("interrupted")],
        "simulations": sum(trial.user_attrs.get("simulations", 0) for trial in trials),
        "ngspice_seconds": round(sum(trial.user_attrs.get("ngspice_seconds", 0.0) for trial in trials), 3),
    }

    # Pick the best trial and its rows
    best = search.best_trial(trials)
    if best is not None:
        rows = _rows(best, block)
        data["best"] = {"trial": best.number, "feasible": search.is_feasible(best),
                        "worst_margin": best.user_attrs.get("worst_margin"), "params": dict(best.params), "rows": rows,
                        "ran": best.user_attrs.get("ran", []), "skipped": best.user_attrs.get("skipped", {})}
        data["unmet"] = [_best_reached(row["name"], scored) for row in rows if not row["met"] and "not scored" not in row.get("note", "")]

    # Count the benches over every scored trial
    benches = {}
    for trial in scored:
        for name in trial.user_attrs.get("ran", []):
            benches.setdefault(name, {"ran": 0, "skipped": 0, "reasons": Counter()})["ran"] += 1
        for name, reason in trial.user_attrs.get("skipped", {}).items():
            entry = benches.setdefault(name, {"ran": 0, "skipped": 0, "reasons": Counter()})
            entry["skipped"] += 1
            entry["reasons"][reason] += 1
    data["benches"] = {name: {**entry, "reasons": dict(entry["reasons"].most_common())} for name, entry in benches.items()}

    # List the trials failed on start and their copies
    copies = {trial.user_attrs.get("requeued_from"): trial for trial in trials if "requeued_from" in trial.user_attrs}
    for entry in study.user_attrs.get("failed_on_start", []):
        copy = copies.get(entry.get("trial"))
        data["failed_on_start"].append({"trial": entry.get("trial"), "params": entry.get("params", {}),
                                        "queued_as": copy.number if copy else None,
                                        "queued_state": copy.state.name.lower() if copy else None})
    return data


def _number(value):
    return "-" if value is None else f"{value:.4g}"


def _margin_text(value):
    return "-" if value is None else f"{value:.3f}"


def _cell(text):
    return str(text).replace("|", "\\|")


def markdown(data):
    trials = data["trials"]
    lines = [f"# Sizing report for {data['block'] or data['study']}", ""]
    budget = f" of a budget of {data['budget']}" if data["budget"] is not None else ""
    plural = "" if trials["finished"] == 1 else "s"
    lines.append(f"Study `{data['study']}` in `{data['storage']}` holds {trials['finished']} ended trial{plural}{budget}, "
                 f"started with seed {data['seed']}. {trials['feasible']} of them meet every search row and target. "
                 f"It has {trials['complete']} complete, {trials['fail']} failed, {trials['pruned']} pruned, "
                 f"{trials['running']} running and {trials['waiting']} waiting trials.")
    if data["command"]:
        lines.append(f"It was last started with `{data['command']}`.")
    if data["stopped"]:
        count = len(data["stopped"])
        lines.append(f"The study was interrupted, and {count} trial{'' if count == 1 else 's'} stopped before "
                     f"{'its' if count == 1 else 'their'} end (see Interruptions).")
    lines.append("")

    best = data["best"]
    if best is None:
        lines += ["No trial has been scored yet.", ""]
    else:
        if best["feasible"]:
            state = f"It is feasible, with a worst margin of {_margin_text(best['worst_margin'])}."
        elif best["worst_margin"] is None:
            state = "It is not feasible, because one of its runs failed or gave no figure."
        else:
            state = f"It is not feasible, with a worst margin of {_margin_text(best['worst_margin'])}."
        lines += ["## Best trial", "",
                  f"The best trial is {best['trial']}. {state} Its parameters are these.", "",
                  "| Parameter | Value |", "|---|---|"]
        lines += [f"| `{name}` | {value:g} |" for name, value in best["params"].items()]
        lines += ["", "Each row gives the worst value over the corners and `at` points, where it occurred, and its margin.",
                  "Search rows and targets decide feasibility. The other rows are shown for information.", "",
                  "| Row | Search | Worst | Corner | At | Margin | Status |", "|---|---|---|---|---|---|---|"]
        for row in best["rows"]:
            status = "met" if row["met"] else "missed"
            if row.get("note"):
                status = row["note"] if row["note"].startswith("not scored") else f"{status} ({_cell(row['note'])})"
            lines.append(f"| {row['name']} | {'yes' if row.get('search', True) else 'no'} | {_number(row['worst'])} | "
                         f"{row['corner'] or '-'} | {row['at']} | {_margin_text(row['margin'])} | {status} |")
        lines.append("")

    if data["unmet"]:
        lines += ["## Unmet rows", "",
                  "For each row that the best trial misses, this is the best value that any trial of the study reached.", "",
                  "| Row | Best value | Corner | At | Margin | Trial |", "|---|---|---|---|---|---|"]
        for row in data["unmet"]:
            trial = "-" if row["trial"] is None else str(row["trial"])
            lines.append(f"| {row['name']} | {_number(row['best'])} | {row['corner'] or '-'} | {row['at']} | "
                         f"{_margin_text(row['margin'])} | {trial} |")
        lines.append("")

    if data["benches"]:
        lines += ["## Benches", "", "A bench is skipped when a search row or target of an earlier stage is missed.", "",
                  "| Bench | Trials run | Trials skipped | Best trial |", "|---|---|---|---|"]
        for name, entry in data["benches"].items():
            own = "ran" if best and name in best["ran"] else (best["skipped"].get(name, "-") if best else "-")
            lines.append(f"| {name} | {entry['ran']} | {entry['skipped']} | {_cell(own)} |")
        reasons = Counter()
        for entry in data["benches"].values():
            reasons.update(entry["reasons"])
        if reasons:
            lines += ["", "These reasons were given, counted per bench and trial:", ""]
            lines += [f"- {reason} ({count})" for reason, count in reasons.most_common()]
        lines.append("")

    if data["failed_on_start"]:
        lines += ["## Trials failed on start", "",
                  "These trials were left running by a worker that ended. They were marked failed when the study was "
                  "started again, and their parameters were queued as new trials.", "",
                  "| Trial | Queued as | State of the copy |", "|---|---|---|"]
        for entry in data["failed_on_start"]:
            queued = "-" if entry["queued_as"] is None else str(entry["queued_as"])
            lines.append(f"| {entry['trial']} | {queued} | {entry['queued_state'] or '-'} |")
        lines.append("")

    if data["stopped"]:
        signals = ", ".join(entry.get("signal", "?") for entry in data["interruptions"]) or "none"
        lines += ["## Interruptions", "",
                  f"Signals that stopped the study: {signals}. Each trial below was stopped before it ended, marked "
                  "failed and queued again, and does not count against the budget. Its simulations are those that "
                  "ended before it was stopped, and they are counted in the totals below.", "",
                  "| Trial | Stopped | Simulations | ngspice s |", "|---|---|---|---|"]
        lines += [f"| {entry['trial']} | {_cell(entry['reason'])} | {entry['simulations']} | {entry['ngspice_seconds']:.1f} |"
                  for entry in data["stopped"]]
        lines.append("")

    if data["failed"]:
        lines += ["## Failed trials", "", "| Trial | Error |", "|---|---|"]
        lines += [f"| {entry['trial']} | {_cell(entry['error'] or '-')} |" for entry in data["failed"]]
        lines.append("")

    stopped = sum(entry["simulations"] for entry in data["stopped"])
    lines += ["## Simulations", "",
              f"The study ran {data['simulations']} ngspice simulations, which took {data['ngspice_seconds']:.1f} s "
              f"of ngspice time summed over the runs. {stopped} of them belong to stopped trials.", ""]
    return "\n".join(lines)


def write(study, folder, block=None, storage=""):
    """Write report.md and report.json into folder and return the collected data."""
    data = collect(study, block, storage)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps(data, indent=2, allow_nan=False) + "\n")
    (folder / "report.md").write_text(markdown(data))
    return data
