#!/bin/sh
# ----------------------------------------------------------------------------
# build.sh : Verilator build of a model top module
# ----------------------------------------------------------------------------

# usage: model/build.sh OUTDIR TOP   (TOP is lna_model_tb or lna_model_measure)
set -eu

if [ $# -ne 2 ]; then
    echo "usage: $0 OUTDIR TOP" >&2
    exit 2
fi
outdir=$1
top=$2
here=$(cd "$(dirname "$0")" && pwd)

if [ ! -f "$here/$top.sv" ]; then
    echo "build.sh: no top module file $here/$top.sv" >&2
    exit 2
fi

# Compiler flags and caches from the caller's environment are dropped, so
# every build uses the flags below and never -march=native, which gcc 12.2
# miscompiles on some hosts.
unset CFLAGS CXXFLAGS CPPFLAGS LDFLAGS OBJCACHE

mkdir -p "$outdir"
if ! verilator --binary -j 1 -Wall --timescale 1ns/1ps --top-module "$top" \
        --Mdir "$outdir" \
        -I"$here" "$here/lna_model.sv" "$here/$top.sv" >"$outdir/build.log" 2>&1; then
    tail -30 "$outdir/build.log" >&2
    echo "build.sh: $top failed to build, see $outdir/build.log" >&2
    exit 1
fi
echo "$outdir/V$top"
