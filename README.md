# kokif

Kokif sizes the low-rate front end of an impulse-radio sensor node on IHP SG13G2 at 1.2 V and carries each sized block through layout, extraction and sign-off. It renders Jinja2 netlists from a block's sizing, runs batch ngspice at the tt, ss and ff corners, and scores every row of the specification by the worst of the three. The first block is the integrate-and-fire modulator, and the wake-up energy detector comes next.

The same `blocks/NAME/sizing.toml` feeds the schematic (`kokif render`) and the KLayout generator in `layout/`, so device sizes agree by construction and LVS checks the drawing.

## Commands

| Command | What it does |
|---|---|
| `make size` | sizes the modulator with an Optuna study over tt, ss and ff and writes `report.md`, `report.json` and the best feasible `sizing.toml` in `build/kokif/size/modulator/` |
| `make check` | builds every netlist and layout from source, extracts it with klayout-pex, runs the tests and runs `signoff run signoff/modulator.toml` whole |
| `make test` | runs the pytest suite |
| `make test-slow` | runs the slow tests, which CI leaves out (the OTA offset held against the spike rate, about 5 minutes on two cores) |

They create the virtual environments on first use: `.venv` (Python 3.11, kokif, Optuna and pytest) and `.venv-pex` (Python 3.12, klayout-pex). `.ci/run` renders the netlists and draws the layouts, then runs `make signoff` (`signoff run signoff/modulator.toml`, whole, as `make check` does), with `make test` and `make extract` beside it, under a hard limit of 60 minutes. Sign-off reads only the netlists and layouts, and does its own extraction. CI prints the machine's cores and load first, and, if it stops at the limit, `scripts/ci_progress.sh` lists how many of each bench's sign-off runs had started and ended.

Other targets that you can use while working:

| Target | Output |
|---|---|
| `make netlists` | `build/cells/*.spice`, rendered from the sizing |
| `make cells` | refreshes the committed `cells/*.spice` from those |
| `make layout` | `build/gds/*.gds` |
| `make extract` | `build/pex/*.spice` |

## Scoring a sizing

`kokif evaluate modulator` renders the block's cells from `blocks/modulator/sizing.toml` (or the file given with `--sizing`), runs kokif's own benches from `blocks/modulator/templates/` at tt, ss and ff in batch ngspice, and prints every row of the specification with its worst value, the corner that bound it and its margin. A failed run or a missing figure counts as a missed row, never as a zero. `--json FILE` writes the same table as JSON. Bench levels (VRST, Vref and the clock) come from the `[conditions]` table of `block.toml` and the corner's supply.

| Exit status | Meaning |
|---|---|
| 0 | every search row and design target is met, and every binding row of the specification is scored |
| 1 | the command could not run: an unreadable block, sizing or template, a device that a cell needs and the sizing lacks, or a missing ngspice or kit (checked before any earlier output is cleared) |
| 3 | a row or target is missed, or a binding row is not scored because the block describes no bench for it (the row is named) |
| 130, 143 | stopped by SIGINT or SIGTERM, with every worker and ngspice run below the command |

A row's margin is its distance from the nearer limit divided by the limit's size, or by the scale that `block.toml` gives (a limit of zero needs one). Rows with `samples` are scored at tt on that many fixed seeds, with the row's statistic.

## Sizing

`make size` runs `kokif size modulator` with a budget of 100 ended trials (`TRIALS=`), one worker (`WORKERS=`) and seed 1 (`SEED=`). The study lives in an Optuna journal file beside the report, so the same command resumes an interrupted study. SIGTERM or SIGINT stops every worker and ngspice run of the command, marks the trials that were running failed and queues them again. Trials that a killed worker left running are treated the same way when the study is started again. A stopped trial does not count against the budget, the report names it with the simulations that it had ended, and the study stops when the budget of ended trials is reached. Only a one-worker study repeats exactly. With several workers each seeds its sampler from the study seed and its number, and TPE runs with a constant liar. `--storage postgresql://...` shares one study between machines.

Each trial runs the DC and comparator benches (stage 1) at every corner first. Only a candidate that meets every search row and target of stage 1 goes on to the transient benches (stage 2), which include the 40 fixed comparator offset samples, and a candidate that meets those too runs the OTA offset over its rotation states on 40 fixed samples at every corner (stage 3). The report gives every row with its worst value, the corner and input that bound it and its margin, the best value reached for every unmet row and the trial that reached it, the benches that ran and did not with the reason, and the number of simulations and their ngspice time. `kokif report modulator --storage FILE` rewrites it from a study. The committed `blocks/modulator/sizing.toml` changes only with `--write-sizing`.

## Sign-off

The project needs the `signoff` command, which is installed on the design machines and tested apart from this project. It runs the kit's DRC and LVS, the extraction check and the hand-written benches in `benches/` at every corner of the specification, and prints a verdict as its last line. Only a last line of `SIGNOFF PASS` means that a block is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every row, cell and fault that is not met or not built yet, with its reason.

The specification is `signoff/modulator.limits.toml`, a locked copy that the project never edits. `signoff/modulator.toml` adds three stretch rows of the project's own for the design budgets that no row of the specification names (zero-input current, threshold shift and reset residual), each held by a `[[goal]]`.

## Documents

| Document | Contents |
|---|---|
| `doc/modulator.rst` | the block, its sign-off figures, simulation cost and CI budget |
| `doc/ota.rst`, `doc/comparator.rst`, `doc/logic.rst` | the cells |
| `doc/design_review.rst` | the review of the plan and the test or run that covers each finding |

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with the kit's OSDI models | every simulation |
| KLayout 0.30 with the kit's SG13_dev PCells | layout |
| klayout-pex (`kpex`, 2.5D engine) | parasitic extraction |
| `signoff` | DRC, LVS, extraction check, benches at every corner |
| Python 3.11 with Jinja2, Optuna 5 and pytest | kokif and its tests |
