#!/usr/bin/env bash
# Parasitic extraction of one cell
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: scripts/extract.sh CELL" >&2
    exit 2
fi
cell=$1

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"

say() {
    echo "extract $cell: $*"
}

fail() {
    echo "extract $cell: $*" >&2
    exit 1
}

gds=build/gds/$cell.gds
schematic=cells/$cell.spice
out=build/pex
run_dir=$out/${cell}__$cell
netlist=$run_dir/${cell}_k25d_pex_netlist.spice
result=$out/$cell.spice
kpex=.venv-pex/bin/kpex

# Check the inputs
[ -f "$gds" ] || fail "missing $gds"
[ -f "$schematic" ] || fail "missing $schematic"
[ -x "$kpex" ] || fail "missing $kpex (run scripts/setup_venvs.sh)"

# Clear the previous results so that a stale netlist is never passed on
mkdir -p "$out"
rm -rf "$run_dir" "$result"

# Run the 2.5D engine
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
say "running kpex on $gds"
started=$SECONDS
if ! "$kpex" extract --pdk ihp-sg13g2 --gds "$gds" --schematic "$schematic" --cell "$cell" \
    --2.5D --out-dir "$out" > "$out/$cell.kpex.log" 2>&1; then
    tail -n 30 "$out/$cell.kpex.log" >&2
    fail "kpex failed, see $out/$cell.kpex.log"
fi
say "kpex finished in $((SECONDS - started)) s"

# Check that the netlist holds the cell
[ -s "$netlist" ] || fail "kpex wrote no netlist at $netlist"
grep -qi "^\.subckt $cell " "$netlist" || fail "$netlist has no .subckt $cell"

# Report a schematic mismatch, which kpex ignores because it extracts from the layout alone
lvs=$(.venv-pex/bin/python - "$run_dir/$cell.lvsdb.gz" <<'EOF' || true
import sys
import klayout.db as db
database = db.LayoutVsSchematic()
database.read(sys.argv[1])
pairs = list(database.xref().each_circuit_pair())
print("match" if pairs and all(pair.status() == db.NetlistCrossReference.Match for pair in pairs) else "mismatch")
EOF
)
if [ "$lvs" != "match" ]; then
    say "warning: the kpex LVS does not match $schematic, net names come from the layout labels"
fi

# Publish the netlist at a stable path
cp "$netlist" "$result"
capacitors=$(grep -ci '^c' "$result" || true)
say "wrote $result ($capacitors capacitors)"
say "$(grep -i '^\.subckt' "$result")"
