#!/usr/bin/env bash
# Runs the decks on the cells whose extracted netlists signoff passes in, and prints their figures.
set -euo pipefail
cd "$(dirname "$0")/.."

cells=$(awk 'toupper($1) == ".SUBCKT" { print $2 }' "$SIGNOFF_NETLIST" | sort -u | tr '\n' ' ')
if [ -z "${cells// /}" ]; then
  echo "decks bench: no .subckt in $SIGNOFF_NETLIST" >&2
  exit 1
fi

# signoff runs the bench once for each corner at the same time, and two makes in one tree would
# remove and write the same reports under each other, so the runs take turns.
mkdir -p build/reports
exec 9> build/reports/decks.lock
flock 9

# The routed block and its platform are taken as they stand, so that a fault copy whose cell is
# remade never reruns the flow.
old=()
for file in build/block/*/6_final.* build/platform/*/config.mk; do
  [ -e "$file" ] && old+=(-o "$file")
done

# A make above signoff would hand its job server down, which this make cannot reach.
unset MAKEFLAGS MAKELEVEL MFLAGS
make -s -j"$(nproc)" "${old[@]}" DECK_CELLS="$cells" decks
