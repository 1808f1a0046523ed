#!/usr/bin/env bash
# Review benches
set -uo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out="$root/build/review"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
export PDK=ihp-sg13g2
export OMP_NUM_THREADS=1
kit="$PDK_ROOT/$PDK/libs.tech/ngspice"
number='^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$'
failures=0

# write the corner settings
write_corner() {
    case $1 in
        typ)  printf '%s\n' '.lib cornerMOSlv.lib mos_tt' '.param vdd=1.2 vsdsl=0.60' '.temp 25' ;;
        slow) printf '%s\n' '.lib cornerMOSlv.lib mos_ss' '.param vdd=1.08 vsdsl=0.54' '.temp 125' ;;
    esac
}

# list the figures each deck must print
required() {
    case $1 in
        case1_sdsl_input)
            echo vsdsl_v switched_{rise,fall}_{full,true,both} strong_switched_rise_{true,both} \
                flip_level_v delay_y{,n}_{rise,fall}_full_ps ;;
        case2_body_bias)
            echo delay_y_{rise,fall}_{zero,reverse,forward}_ps body_current_{zero,reverse,forward}_na \
                change_y_{rise,fall}_{reverse,forward}_percent ;;
        case3_cpl_source)
            echo delay_a_{rise,fall}_y{,n}_{ideal,latch,output}_ps b_min_{ideal,latch,output}_v \
                latch_min_v source_y_min_v ;;
        case4_cpl_energy)
            echo energy_{cell,data,select}_{ideal,driven}_fj missed_{ideal,driven}_percent ;;
    esac
}

# run one deck at one corner in its own folder
run() {
    local deck=$1 corner=$2
    local folder="$out/${deck}_$corner"
    echo "running $deck at $corner in build/review/${deck}_$corner"
    rm -rf "$folder"
    if ! { mkdir -p "$folder" && cp "$here/$deck.sp" "$folder/deck.sp" \
            && cp "$kit/.spiceinit" "$folder/.spiceinit" \
            && write_corner "$corner" > "$folder/corner.inc"; }; then
        echo "FAIL $deck $corner: could not set up the run folder"
        failures=$((failures + 1))
        return
    fi

    if ! (cd "$folder" && ngspice -b deck.sp > ngspice.log 2>&1); then
        echo "FAIL $deck $corner: ngspice exited non-zero, see $folder/ngspice.log"
        failures=$((failures + 1))
        return
    fi

    # keep the echoed figures and drop the raw measure lines
    grep -E '^[a-z][a-z0-9_]* =' "$folder/ngspice.log" | grep -v '=.*=' > "$folder/figures.txt"
    local problems=()
    if grep -qE 'failed!|^Error' "$folder/ngspice.log"; then
        problems+=("errors in the log")
    fi
    while read -r name _ value; do
        [[ $value =~ $number ]] || problems+=("$name has no value")
    done < "$folder/figures.txt"

    # Require the delays of every output that switched, because only those are measured.
    local names problem
    names="$(required "$deck") $(awk '/^switched_/ && $3 == 1 {
        sub(/^switched_/, "", $1); printf "delay_y_%s_ps delay_yn_%s_ps ", $1, $1 }' "$folder/figures.txt")"
    for name in $names; do
        grep -qE "^$name = " "$folder/figures.txt" || problems+=("$name missing")
    done

    echo "== $deck $corner"
    sed 's/^/  /' "$folder/figures.txt"
    for problem in "${problems[@]}"; do
        echo "FAIL $deck $corner: $problem"
    done
    [ ${#problems[@]} -eq 0 ] || failures=$((failures + 1))
}

# run every case, one ngspice at a time
for corner in typ slow; do
    run case1_sdsl_input "$corner"
    run case2_body_bias "$corner"
done
run case3_cpl_source typ
run case4_cpl_energy typ

# report the verdict
if [ $failures -gt 0 ]; then
    echo "review benches: $failures run(s) failed"
    exit 1
fi
echo "review benches: every run passed"
