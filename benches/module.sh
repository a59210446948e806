#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# module.sh  Runs a lane module from the project's environment
# ----------------------------------------------------------------------------
set -euo pipefail
python=.venv/bin/python
[ -x "$python" ] || { echo "$1: $python is missing; run make test first" >&2; exit 1; }
module=$1
shift
exec "$python" -m "$module" "$@"
