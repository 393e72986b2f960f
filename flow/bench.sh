#!/usr/bin/env bash
# The flow bench: a fresh run, then its figures
set -euo pipefail
cd "$(dirname "$0")/.."

work=build/flow/signoff
flow/run.sh "$work"
python3 flow/figures.py "$work"
