"""Candidate evaluation over corners"""

import concurrent.futures
import math
import os
import shutil
from pathlib import Path

from . import ngspice, pdk, render, score

LAYOUT_FIGURES = ("area_um2", "width_um", "height_um")


def _point_values(point):
    return {name: value for name, value in point}


def _folder_name(corner, bench, point, seed):
    parts = [corner, bench] + [f"{name}_{value}" for name, value in point] + ([f"sample{seed}"] if seed else [])
    return "-".join(parts)


def plan(block, stages=None):
    """Every (corner, bench, point, seed) that the block's bounds need, in the order of their stages."""
    wanted = {}
    for bound in block.rows() + block.targets:
        if bound.bench not in block.benches:
            continue
        bench = block.benches[bound.bench]
        if stages is not None and bench.stage not in stages:
            continue
        seeds = range(1, score.samples_of(bound) + 1) if score.samples_of(bound) else [0]
        for corner in score.corners_of(bound, block.spec):
            for point in score.points_of(bound):
                for seed in seeds:
                    wanted[(corner, bound.bench, point, seed)] = bench.stage
    return sorted(wanted, key=lambda key: (wanted[key], key[1], key[0], key[2], key[3]))


def deck(block, tables, corner_name, bench_name, point, seed, where="sizing"):
    corner = block.spec.corner(corner_name)
    bench = block.benches[bench_name]
    stamp = "rendered by kokif evaluate"
    cells = "\n".join(render.cell_text(block.folder, tables, cell, stamp, where) for cell in bench.cells)
    return render.bench_text(block.folder, bench.template, where, header=pdk.header(corner, block.spec.kit, seed=seed),
                             cells=cells, sizing=tables, point=_point_values(point), seed=seed, corner=corner,
                             conditions=block.conditions)


def run_bench(bench, text, folder, kit=pdk.KIT):
    """Run one deck of a bench; a failed run, or a must_be_zero figure that is not zero, is a Run with its reason."""
    try:
        values = ngspice.run(text, folder, bench.figures, kit)
    except (ngspice.RunError, pdk.PdkError) as error:
        return score.Run(error=str(error))

    # Keep no figures from such a run, so that none of them is scored as a value
    for name in bench.must_be_zero:
        if wrong := [value for value in values[name] if value != 0]:
            return score.Run(error=f"{name} = {wrong[0]:g}, not 0 (log: {Path(folder) / 'run.log'})")
    return score.Run(values)


def run(block, tables, folder, jobs=1, stages=None, echo=print, where="sizing"):
    """Render and run every bench run that the block needs; a failed run is kept with its reason."""
    # Check the tools and render every deck before the old run folder is cleared
    pdk.kit_folder(block.spec.kit)
    ngspice.executable()
    keys = plan(block, stages)
    decks = {key: deck(block, tables, *key, where=where) for key in keys}
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    runs = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {}
        for key in keys:
            bench = block.benches[key[1]]
            futures[pool.submit(run_bench, bench, decks[key], folder / _folder_name(*key), block.spec.kit)] = key
        for done in concurrent.futures.as_completed(futures):
            key = futures[done]
            runs[key] = done.result()
            state = f"failed: {runs[key].error}" if runs[key].error else "done"
            echo(f"kokif: {_folder_name(*key)} {state}")
    return runs


def evaluate(block, tables, folder, jobs=1, echo=print, stages=None, where="sizing"):
    """Runs and outcomes of every row and target; rows whose bench the block lacks are violations that say so."""
    runs = run(block, tables, folder, jobs, stages=stages, echo=echo, where=where)
    outcomes = score.score(block.rows() + block.targets, runs, block.spec)
    for outcome in outcomes:
        if outcome.bound.bench not in block.benches:
            note = ("a layout figure, which kokif does not measure" if outcome.bound.value_name in LAYOUT_FIGURES
                    else f"the block has no bench {outcome.bound.bench} yet")
            outcome.values = [score.Value(outcome.bound.name, "", (), None, -math.inf, note)]
    return runs, outcomes


def default_jobs():
    return max(1, min(3, os.cpu_count() or 1))
