#!/bin/sh
# ctat_loop at the nine corners, then the loop's small-signal terms in ngspice and in ketsi
set -e
cd "$(dirname "$0")/../.."
corners="tt ss_cold ff_hot ss_cold_rbcs ff_hot_lv_rwcs sf_cold_lv fs_cold_lv sf_hot fs_hot"
out=build/study

make netlists
rm -rf $out && mkdir -p $out/loop

# three runs at a time, one ngspice thread each
echo $corners | tr ' ' '\n' | xargs -P 3 -I{} sh -c \
    "signoff sim signoff/iref_crossings.toml ctat_loop --corner {} --schematic -j 1 --at kick=0 --out $out/loop/{} > $out/loop/{}.out 2>&1"
grep -h gain_lf $out/loop/*.out

tclsh doc/study/ctat_gain_terms.tcl --runs $out/loop --out $out/terms $corners > $out/terms.txt
tclsh doc/study/ctat_gain_terms.tcl --runs $out/loop --out $out/terms_off --gates off $corners > $out/terms_off.txt
tclsh doc/study/ctat_gain_terms.tcl --runs $out/loop --out $out/terms_step --step 1e-4 tt > $out/terms_step.txt
tclsh doc/study/ctat_gain_summary.tcl $out/terms $out/terms_off $out/terms_step > $out/summary.md
tclsh doc/study/drain_parts.tcl $out/terms > $out/drain_parts.md
echo "tables in $out/summary.md and $out/drain_parts.md"
