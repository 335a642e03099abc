#!/bin/sh
# Compile a logic bench from source into the run's folder and run it
set -eu

bench=${1:?usage: run.sh BENCH}
folder=${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}
mkdir -p "$folder"

iverilog -g2012 -Wall -o "$folder/$bench.vvp" -s "$bench" \
    rtl/kasor_search.sv model/kasor_model.sv "benches/logic/$bench.sv"

# vvp exits non-zero on $fatal, and the figures come last, so a run cut short prints none
status=0
vvp -n "$folder/$bench.vvp" > "$folder/$bench.log" 2>&1 || status=$?
cat "$folder/$bench.log"
exit "$status"
