#!/bin/bash
# ---------------------------------------------------------------------------
# run_study.sh    every study bench at every locked corner
# ---------------------------------------------------------------------------
# One ngspice run per bench and corner under build/study/run_BENCH_CORNER,
# six at a time, then one table of all figures.

set -e
studies=$(cd "$(dirname "$0")" && pwd)
build=${STUDY_BUILD:-$(cd "$studies/../../.." && pwd)/build/study}
netlist=${STUDY_NETLIST:-$studies/hnmc_opamp_study.sp}
models=/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models
benches="openloop loop supply swing classab oppoint"
corners="tt ss_hot ss_cold ff_cold sf_cold fs_hot"

# corner table: MOS, vdd, temp, res, cap
corner_line() {
    case $1 in
        tt)      echo "tt 1.20 27 typ typ" ;;
        ss_hot)  echo "ss 1.08 125 wcs wcs" ;;
        ss_cold) echo "ss 1.08 -40 wcs wcs" ;;
        ff_cold) echo "ff 1.32 -40 bcs bcs" ;;
        sf_cold) echo "sf 1.08 -40 typ typ" ;;
        fs_hot)  echo "fs 1.32 125 typ typ" ;;
    esac
}

# one run
run_one() {
    local bench=$1 corner=$2 dir=$build/run_$1_$2
    rm -rf "$dir"; mkdir -p "$dir"
    read -r mos vdd temp res cap <<< "$(corner_line "$corner")"
    cat > "$dir/corner.inc" <<END
* corner.inc    $corner corner
.lib $models/cornerMOSlv.lib mos_$mos
.lib $models/cornerRES.lib res_$res
.lib $models/cornerCAP.lib cap_$cap
.temp $temp
.param vsup=$vdd
END
    cp "$studies/study_$bench.sp" "$dir/deck.sp"
    cp "$studies/study_common.inc" "$dir/"
    cp "$netlist" "$dir/hnmc_opamp_study.sp"
    # class-AB break: gates of the correction mirrors moved to new pins
    sed -e 's/^\.subckt hnmc_opamp .*/& dsm ds drm dr/' \
        -e 's/^\.subckt hnmc_opamp /.subckt hnmc_opamp_brk /' \
        -e 's/^\.ends.*/.ends hnmc_opamp_brk/' \
        -e '/^xm50[24] /Is/ ds  *vdd / dsm vdd /' \
        -e '/^xm51[24] /Is/ dr  *vdd / drm vdd /' \
        "$netlist" > "$dir/hnmc_opamp_classab.sp"
    cp /opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit "$dir/.spiceinit"
    echo "set num_threads=1" >> "$dir/.spiceinit"
    (cd "$dir" && PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk ngspice -b deck.sp > out.log 2>&1) || true
}
export -f run_one corner_line
export build studies models netlist

for corner in $corners; do for bench in $benches; do echo "$bench $corner"; done; done |
    xargs -P 6 -L 1 bash -c 'run_one $0 $1'

# figures of one run: key=value pairs of its RESULT lines, prefixed by load
figures() {
    local log=$build/run_$1_$2/out.log
    grep -h '^RESULT' "$log" | sed 's/^RESULT //' | awk '
        { pre=""; for (i=1;i<=NF;i++) { split($i,kv,"="); if (kv[1]=="load") pre="@" kv[2]; } }
        { for (i=1;i<=NF;i++) { split($i,kv,"="); if (kv[1]!="load") print kv[1] pre, kv[2] } }'
}

# table
{
    for corner in $corners; do
        for bench in openloop loop supply swing classab; do
            figures $bench $corner | sed "s/^/$corner $bench /"
        done
        log=$build/run_oppoint_$corner/out.log
        grep -h '^NODE' "$log" | sed 's/^NODE //; s/=/ /' | sed "s/^/$corner node /"
        # VDS - VDSAT: smallest margin and count under 50 mV, off trim legs skipped
        grep -h '^OP' "$log" | awk -v c=$corner '
            { id=$3; sub("id_ua=","",id); m=$8; sub("margin_mv=","",m);
              if (id+0 < 0.01 && id+0 > -0.01) next;
              if (min=="" || m+0 < min) { min=m+0; dev=$2 }
              if (m+0 < 50) { n++; low=low $2 "," } }
            END { printf "%s op min_margin_mv %.0f(%s)\n", c, min, dev;
                  printf "%s op devices_under_50mv %d\n", c, n;
                  printf "%s op under_50mv_list %s\n", c, (low==""?"-":low) }'
    done
} | awk '
    { key=$2 ":" $3; if (!(key in seen)) { seen[key]=1; order[++n]=key }
      if (!($1 in cseen)) { cseen[$1]=1; corners[++m]=$1 }
      val[key, $1]=$4 }
    END {
        printf "%-34s", "figure"; for (j=1;j<=m;j++) printf " %12s", corners[j]; printf "\n"
        for (i=1;i<=n;i++) {
            printf "%-34s", order[i]
            for (j=1;j<=m;j++) { v=val[order[i], corners[j]]; if (v ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) v=sprintf("%.4g", v); printf " %12s", (v==""?"-":v) }
            printf "\n"
        }
    }'
