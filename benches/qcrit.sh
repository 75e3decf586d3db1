#!/usr/bin/env bash
# Critical charge of the cells that signoff passes in and of their counterparts in the kit, at signoff's corner.
set -euo pipefail
cd "$(dirname "$0")/.."
exec "$(scripts/python.sh)" -m pulse_warden.see.bench
