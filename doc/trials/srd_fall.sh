#!/bin/sh
# SRD fall trial runner
#
# Usage: srd_fall.sh DECK [NAME=VALUE ...] [CORNER ...]
# NAME=VALUE replaces a parameter on the deck's own .param line (wdown, well_at_rail).
# Corners default to ss_cold and ss_hot. Two corners run at a time.

set -e
deck=$(readlink -f "$1")
shift
work=${SRD_TRIAL_DIR:-/tmp/srd_trial}
mkdir -p "$work"

# Collect parameter overrides and corners
edits=""
corners=""
for arg in "$@"; do
    case "$arg" in
        *=*) edits="$edits -e s/\\([[:space:]]\\)${arg%%=*}=[0-9.]*/\\1$arg/" ;;
        *) corners="$corners $arg" ;;
    esac
done
[ -n "$corners" ] || corners="ss_cold ss_hot"

# Map a corner to process, temperature and supply
corner_line() {
    case "$1" in
        tt) echo "tt 27 1.5" ;;
        ss_cold) echo "ss -40 1.425" ;;
        ss_hot) echo "ss 85 1.425" ;;
        ff_cold) echo "ff -40 1.575" ;;
        sf_cold) echo "sf -40 1.425" ;;
        fs_hot) echo "fs 85 1.575" ;;
        *) echo "unknown corner $1" >&2; exit 1 ;;
    esac
}

# Write and run one corner
run_corner() {
    set -- "$1" $(corner_line "$1")
    base=$(basename "$deck" .sp)
    copy="$work/${base}_$1.sp"
    sed -e "s/^\(\.lib .*sky130.lib.spice\) ss$/\1 $2/" \
        -e "s/^\.temp -40$/.temp $3/" \
        -e "s/^\.param vsupply=1.425$/.param vsupply=$4/" \
        $edits "$deck" > "$copy"
    (cd "$work" && ngspice -b "$copy" > "${copy%.sp}.log" 2>&1)
    grep '^RESULT' "${copy%.sp}.log" | sed "s/^RESULT/$1/"
}

echo "srd_fall: $(basename "$deck") at$corners"
running=0
for corner in $corners; do
    run_corner "$corner" &
    running=$((running + 1))
    if [ "$running" -ge 2 ]; then
        wait
        running=0
    fi
done
wait
