#!/bin/sh
# Controller bench runner

out="${SIGNOFF_DIR:-build/controller}"
mkdir -p "$out"

# compile
echo "[run_bench] compiling tcam_ctrl, tcam_array_model and tcam_ctrl_tb into $out"
if ! iverilog -g2012 -o "$out/tcam_ctrl_tb.vvp" \
        rtl/tcam_ctrl.sv rtl/tcam_array_model.sv rtl/tcam_ctrl_tb.sv; then
    echo "[run_bench] compilation failed"
    exit 1
fi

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
