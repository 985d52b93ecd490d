#!/bin/sh
# Synthesise the controller on sky130_fd_sc_hd at the typical corner
set -eu

ROOT=$(cd "$(dirname "$0")/.." && pwd)
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
LIBERTY=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
OUT=${1:-$ROOT/build/ctrl}
DONT_USE="-dont_use *lpflow* -dont_use *probe*"
export TMPDIR=/tmp

test -f "$LIBERTY" || { echo "missing Liberty file: $LIBERTY"; exit 1; }
mkdir -p "$OUT"

SOURCES=""
for part in sync gray_count regs mash pre_count trim lock_detect monitor ssc seq ctrl; do
  SOURCES="$SOURCES $ROOT/rtl/txpll_$part.sv"
done

echo "synthesising txpll_ctrl into $OUT"
yosys -q -l "$OUT/synth.log" -p "
  read_liberty -lib $LIBERTY;
  read_slang $SOURCES --top txpll_ctrl;
  synth -flatten -top txpll_ctrl;
  select -assert-none t:\$*dlatch* t:\$_DLATCH*;
  dfflibmap -liberty $LIBERTY $DONT_USE;
  abc -liberty $LIBERTY $DONT_USE;
  opt_clean;
  select -assert-none t:sky130_fd_sc_hd__dl*;
  check -assert;
  tee -o $OUT/stat.txt stat -liberty $LIBERTY;
  write_verilog -noattr $OUT/txpll_ctrl.v
"

# Refuse warnings
if grep -q '^Warning' "$OUT/synth.log"; then grep '^Warning' "$OUT/synth.log"; exit 1; fi

cells=$(awk '/cells$/ || / cells *$/ {print $1; exit}' "$OUT/stat.txt")
area=$(awk '/Chip area/ {print $NF; exit}' "$OUT/stat.txt")
echo "cells = $cells"
echo "area = $area um2"
