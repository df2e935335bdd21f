#!/bin/sh
# ptat_supply at the nine corners, then the same sweep with the pull-up gates held off VCN and
# with the injectors left out, in ngspice
set -e
cd "$(dirname "$0")/../.."
corners="tt ss_cold ff_hot ss_cold_rbcs ff_hot_lv_rwcs sf_cold_lv fs_cold_lv sf_hot fs_hot"
out=build/study/ptat_gate
export PDK=ihp-sg13g2
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK_ROOT

mkdir -p "$HOME/.xschem"
make build/bench/ptat_supply.spice
rm -rf $out && mkdir -p $out/supply $out/decks

# three runs at a time, one ngspice thread each
echo $corners | tr ' ' '\n' | xargs -P 3 -I{} sh -c \
    "signoff sim signoff/iref_crossings.toml ptat_supply --corner {} --schematic -j 1 --out $out/supply/{} > $out/supply/{}.out 2>&1"
grep -h '^ptat_supply' $out/supply/*.out

cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" $out/decks/
for corner in $corners; do
    run=$out/supply/$corner/spec/ptat_supply/$corner
    deck=$out/decks/$corner

    # The pull-up gates are moved to VCNU, which a unity-gain source holds at V(VCN), so that
    # the source and not VCN feeds their gate current.
    cp $run/cells.spice ${deck}_drawn.spice
    sed -e 's/^\(\.subckt iref_ptat .*\)$/\1\nEPU VCNU VSS VCN VSS 1/' \
        -e 's/^\(XMPS[1-8] [^ ]*\) VCN /\1 VCNU /' $run/cells.spice > ${deck}_held.spice
    grep -v '^XMS[12][A-D] ' ${deck}_drawn.spice > ${deck}_drawn_noinj.spice
    grep -v '^XMS[12][A-D] ' ${deck}_held.spice > ${deck}_held_noinj.spice

    for variant in drawn held drawn_noinj held_noinj; do
        {
            sed -n '1,/^\.include cells\.spice/p' $run/run.sp | sed "s#^\.include cells\.spice#.include ${corner}_$variant.spice#"
            cat <<'DECK'
xdut VDD 0 IOUT PG VCP VCN RPT iref_ptat
Vdd VDD 0 {vdd}
Eout HALF 0 VDD 0 0.5
Vout IOUT HALF 0
.control
set num_threads=1
dc Vdd 0.9 1.32 0.01
let iout = i(Vout)
meas dc inom find iout at=1.2
let line = (vecmax(iout) - vecmin(iout)) / inom / 0.42 * 100
echo "line_pct_per_v = $&line"
foreach supply 0.9 1.2 1.32
  alter Vdd = $supply
  op
  let pullups = 0
  foreach unit 1 2 3 4 5 6 7 8
    let pullups = pullups - @n.xdut.xmps{$unit}.nsg13_lv_pmos[ige]
  end
  let ig_pu_na = pullups * 1e9
  let ig_cascodes_na = (@n.xdut.xmn2c.nsg13_lv_nmos[ige] + @n.xdut.xmn6c.nsg13_lv_nmos[ige]) * 1e9
  let i_out_na = i(Vout) * 1e9
  let v_vcn_mv = v(VCN) * 1e3
  echo "at $supply V: i_out_na = $&i_out_na v_vcn_mv = $&v_vcn_mv ig_pu_na = $&ig_pu_na ig_cascodes_na = $&ig_cascodes_na"
end
.endc
.end
DECK
        } > ${deck}_$variant.sp
        (cd $out/decks && ngspice -b ${corner}_$variant.sp > ${corner}_$variant.log 2>&1) || true
        echo "$corner $variant: $(grep -E '^(line_pct_per_v|at [0-9.]+ V:)' ${deck}_$variant.log | tr '\n' ' ')"
    done
done | tee $out/variants.txt
