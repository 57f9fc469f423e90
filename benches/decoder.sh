#!/usr/bin/env bash
# Decoder bench, reset test and register check of the synthesised netlist
set -euo pipefail

work=${SIGNOFF_DIR:-build/decoder}
liberty=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
rtl=rtl/lynsa_decoder.sv
model_parameters=model/lynsa_tt.params
mkdir -p "$work"

# Run a step into its log, and show the log's end if it fails
step() {
  local log=$1
  shift
  if ! "$@" > "$log" 2>&1; then
    echo "decoder: '$*' failed, end of $log:" >&2
    tail -n 20 "$log" >&2
    exit 1
  fi
}

# Print a figure that the log holds exactly once
figure() {
  local lines
  lines=$(grep -E "^$2 = [0-9]+$" "$1" || true)
  if [ -z "$lines" ] || [ "$(wc -l <<< "$lines")" -ne 1 ]; then
    echo "decoder: $1 does not print $2 exactly once" >&2
    exit 1
  fi
  echo "$lines"
}

# Sequence bench
step "$work/bench_build.log" iverilog -g2012 -Wall -s lynsa_decoder_tb -o "$work/bench.vvp" "$rtl" model/lynsa_model.sv tb/lynsa_decoder_tb.sv
step "$work/bench.log" timeout 300 vvp -n "$work/bench.vvp" "+model_parameters=$model_parameters"
figure "$work/bench.log" failures

# Reset test
step "$work/reset_build.log" iverilog -g2012 -Wall -s lynsa_decoder_reset_tb -o "$work/reset.vvp" "$rtl" tb/lynsa_decoder_reset_tb.sv
step "$work/reset.log" timeout 300 vvp -n "$work/reset.vvp"
figure "$work/reset.log" unknown_outputs

# Register check
# Yosys's abc can hang with a long TMPDIR, so give it /tmp.
step "$work/synth.log" env TMPDIR=/tmp timeout 600 yosys -q -p "read_verilog -sv $rtl; synth -top lynsa_decoder -flatten; dfflibmap -liberty $liberty; abc -liberty $liberty; opt_clean -purge; write_json $work/netlist.json"
step "$work/structure.log" python3 benches/decoder_structure.py --netlist "$work/netlist.json" --liberty "$liberty" --top lynsa_decoder --ports EN HI
figure "$work/structure.log" unregistered_outputs
