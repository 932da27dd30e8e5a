#!/usr/bin/env bash
#-----------------------------------------------------------------------
# run_review_cases.sh  run the DICE review decks at tt
#-----------------------------------------------------------------------
set -euo pipefail

if [ $# -lt 1 ]; then
    echo "usage: $0 run_folder" >&2
    exit 2
fi

# PDK is forced rather than inherited, because the shell may point at
# another kit and the decks load only IHP SG13G2 models.
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
cases=$(cd "$(dirname "$0")" && pwd)
runs=$(mkdir -p "$1" && cd "$1" && pwd)
status=0

for deck in review_case1_neighbour_pair review_case2_slave_capture review_case2_fixed_buffers; do
    folder=$runs/$deck
    mkdir -p "$folder"
    cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$folder/"

    echo "# $deck"
    if ! (cd "$folder" && ngspice -b "$cases/$deck.sp" > ngspice.log 2>&1); then
        echo "ngspice failed, see $folder/ngspice.log" >&2
        status=1
    fi
    if ! grep -E '^[a-z0-9_]+ = ' "$folder/ngspice.log"; then
        echo "no results in $folder/ngspice.log" >&2
        status=1
    fi
done

exit $status
