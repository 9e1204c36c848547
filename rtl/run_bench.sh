#!/bin/sh
# Controller bench runner

out="${SIGNOFF_DIR:-build/controller}"
mkdir -p "$out"

# compile against the kit's cell models, which the sequencer's isolation gates use
kit="${PDK_ROOT:?PDK_ROOT must point at the kit}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
echo "[run_bench] compiling tcam_ctrl, tcam_seq, tcam_core, tcam_array_model and tcam_ctrl_tb into $out"
if ! iverilog -g2012 -o "$out/tcam_ctrl_tb.vvp" \
        rtl/tcam_ctrl.sv rtl/tcam_seq.sv rtl/tcam_core.sv rtl/tcam_array_model.sv rtl/tcam_ctrl_tb.sv \
        -l "$kit/sg13g2_stdcell.v" -l "$kit/sg13g2_udp.v" > "$out/iverilog.log" 2>&1; then
    cat "$out/iverilog.log"
    echo "[run_bench] compilation failed"
    exit 1
fi

# Icarus cannot time the kit flip-flops' ifnone paths and says so once for each; no
# flip-flop model is used
grep -v 'sorry: ifnone with an edge-sensitive path is not supported' "$out/iverilog.log" || true

# Run through tee and keep the status in a file, because sh has no pipefail.
echo "[run_bench] running vvp"
{ vvp -n "$out/tcam_ctrl_tb.vvp"; echo $? > "$out/vvp.status"; } 2>&1 | tee "$out/controller.log"
status=$(cat "$out/vvp.status")
if [ "$status" != 0 ]; then
    echo "[run_bench] vvp exited with status $status"
    exit 1
fi

# check the figure lines
for figure in failures operations unknown_outputs wake_ops; do
    if ! grep -q "^$figure = [0-9][0-9]*\$" "$out/controller.log"; then
        echo "[run_bench] no $figure line in $out/controller.log"
        exit 1
    fi
done
echo "[run_bench] done"
