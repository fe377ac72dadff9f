#!/bin/sh
# ----------------------------------------------------------------------
# flicker.sh  Runs flicker.sp with the kit named by PDK_ROOT
# ----------------------------------------------------------------------
set -eu
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
sed "s|\$PDK_ROOT|${PDK_ROOT:?PDK_ROOT is not set}|g" "$here/flicker.sp" > "$work/flicker.sp"
printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > "$work/.spiceinit"
cd "$work"
ngspice -b flicker.sp > run.log 2>&1 || { cat run.log >&2; exit 1; }
grep -E "pfet_pa|nfet_pa" run.log || { cat run.log >&2; exit 1; }
