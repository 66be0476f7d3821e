#!/bin/sh
# Runs the strike masking deck in the scratch folder given as the only argument.
set -e

if [ $# -ne 1 ]; then
  echo "usage: $0 SCRATCH_FOLDER" >&2
  exit 2
fi

here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
cp "$here/strike_masking.sp" "$1/"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$1/"

cd "$1"
PDK=ihp-sg13g2 ngspice -b strike_masking.sp > strike_masking.log 2>&1
grep '^result' strike_masking.log
