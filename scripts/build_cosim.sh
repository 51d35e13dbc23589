#!/bin/bash
# Build the d_cosim library of skilo_ctrl with ngspice's vlnggen.
# Usage: build_cosim.sh [OUTDIR] [NAME=VALUE ...]
# NAME is one of the register reset parameters of skilo_ctrl (CTRL_RESET,
# NINT_RESET, FRAC_RESET, ICP_RESET, BAND_RESET, DITHER_SEED) and VALUE a
# decimal integer. The library is OUTDIR/skilo_ctrl_cosim.so.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/cosim
if [[ $# -gt 0 && $1 != *=* ]]; then
  out=$1
  shift
fi

# Parameter overrides
overrides=()
for setting in "$@"; do
  name=${setting%%=*}
  value=${setting#*=}
  case $name in
    CTRL_RESET|NINT_RESET) bits=5 ;;
    FRAC_RESET) bits=20 ;;
    ICP_RESET) bits=3 ;;
    BAND_RESET) bits=6 ;;
    DITHER_SEED) bits=23 ;;
    *) echo "build_cosim: unknown parameter $name" >&2; exit 2 ;;
  esac
  if [[ ! $value =~ ^[0-9]+$ ]] || (( 10#$value >= 1 << bits )); then
    echo "build_cosim: $name needs a decimal integer below 2^$bits, not '$value'" >&2
    exit 2
  fi
  overrides+=("-G$name=$value")
done

mkdir -p "$out"
out=$(cd "$out" && pwd)
cd "$out"
rm -f skilo_ctrl_cosim.so

# Verilator is two-state and sees no edge on an input that starts low, so
# --x-initial-edge is needed for rst_n held low from time zero to reset the flops.
# A -G value is a 32-bit constant to Verilator, so its width warning is turned off
# once the range has been checked above.
ngspice vlnggen -- --x-initial-edge -Wno-WIDTHTRUNC "${overrides[@]}" \
  "$root/rtl/skilo_ctrl_cosim.v" "$root/rtl/skilo_ctrl.sv" </dev/null >vlnggen.log 2>&1 || true

if [[ ! -s skilo_ctrl_cosim.so ]]; then
  cat vlnggen.log >&2
  echo "build_cosim: no library made in $out" >&2
  exit 1
fi
echo "$out/skilo_ctrl_cosim.so"
