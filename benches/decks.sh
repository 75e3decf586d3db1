#!/usr/bin/env bash
# Runs the decks on the cells whose extracted netlists signoff passes in, and prints their figures.
set -euo pipefail
cd "$(dirname "$0")/.."

cells=$(awk 'toupper($1) == ".SUBCKT" { print $2 }' "$SIGNOFF_NETLIST" | sort -u | tr '\n' ' ')
if [ -z "${cells// /}" ]; then
  echo "decks bench: no .subckt in $SIGNOFF_NETLIST" >&2
  exit 1
fi

# A make above signoff would hand its job server down, which this make cannot reach.
unset MAKEFLAGS MAKELEVEL MFLAGS
make -s -j"$(nproc)" DECK_CELLS="$cells" decks
