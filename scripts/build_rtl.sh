#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/rtl
mkdir -p "$out"

# ngspice's d_cosim loads this image through ivlng.so, libvvp.so and ivlng.vpi from its own library folder
iverilog -g2012 -Wall -s cal_fsm_cosim -o "$out/cal_fsm_cosim.vvp" \
    "$root/rtl/cal_fsm.sv" "$root/rtl/cal_fsm_cosim.sv"
