#!/usr/bin/env bash
# compile and run one Icarus bench of the sequencer: run.sh logic|reset FOLDER
set -euo pipefail

bench=$1
folder=$2
root=$(cd "$(dirname "$0")/../.." && pwd)
mkdir -p "$folder"

case $bench in
  logic) top=logic_bench; sources="rtl/nampulse_sequencer.sv model/nampulse_model.sv benches/logic/logic_bench.sv" ;;
  reset) top=reset_bench; sources="rtl/nampulse_sequencer.sv benches/logic/reset_bench.sv" ;;
  *) echo "run.sh: no bench called $bench" >&2; exit 2 ;;
esac

cd "$root"
iverilog -g2012 -Wall -Wno-timescale -I benches/logic -o "$folder/$bench.vvp" -s "$top" $sources
vvp -n "$folder/$bench.vvp" | tee "$folder/$bench.log"
