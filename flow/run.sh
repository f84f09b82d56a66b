#!/bin/sh
# usage: flow/run.sh [OUT] [--vcd FILE] [--window T0 T1]
root=$(cd "$(dirname "$0")/.." && pwd)
python="$root/build/venv/bin/python"
if [ ! -x "$python" ]; then
  echo "flow: FAIL: $python is missing; make venv builds it" >&2
  exit 1
fi
PYTHONPATH="$root${PYTHONPATH:+:$PYTHONPATH}" exec "$python" -m vieko.flow "$@"
