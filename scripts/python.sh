#!/usr/bin/env bash
# Prints the path of a Python 3.11 interpreter.
for candidate in "${PYTHON:-}" "$(command -v python3.11 || true)" "${PYTHON_EXE:-}" "$(command -v python3 || true)"; do
  [ -n "$candidate" ] && [ -x "$candidate" ] || continue
  if "$candidate" -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' 2>/dev/null; then
    "$candidate" -c 'import sys; print(sys.executable)'
    exit 0
  fi
done
echo "no Python 3.11 found" >&2
exit 1
