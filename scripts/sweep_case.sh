#!/usr/bin/env bash
# Usage: sweep_case.sh STORE CONFIG BENCH CORNER SAMPLES CASE [SIGNOFF OPTION...]
# A case whose record exists is kept, so a stopped sweep resumes where it stopped.
set -u
store=$1 config=$2 bench=$3 corner=$4 samples=$5 case=$6
shift 6
folder=build/sweeps/$store
record=$folder/${bench}_${case}.json
mkdir -p "$folder"
if [ -f "$record" ]; then
  echo "kept: $record"
  exit 0
fi

# RUN AND COLLECT
# A failed sim is collected with its status, and the sweep goes on.
if [ "$samples" = 0 ]; then
  options=(--samples 0)
else
  options=(--samples "$samples" --seed 1)
fi
echo "running: $bench at $case"
signoff sim "$config" "$bench" --corner "$corner" "${options[@]}" "$@" > "$folder/$bench-$case.log" 2>&1
status=$?
python3 scripts/sweep_table.py collect "$store" "$(basename "$config" .toml)" "$bench" "$case" "$status"
