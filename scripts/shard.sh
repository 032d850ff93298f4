#!/bin/sh
# One shard of a library: a list of cells at one corner, aged first where the corner names a profile.
#   scripts/shard.sh FOLDER CORNER=PROFILE CELL,CELL...   (PROFILE "none" at a fresh corner)
# The library lands in FOLDER/CORNER/pufade_CORNER.lib and the commands' output in FOLDER/shard.log.
set -eu
folder=$1
corner=${2%%=*}
profile=${2#*=}
cells=$3
pufade=target/release/pufade

mkdir -p "$folder"
log=$folder/shard.log
{
    if [ "$profile" != none ]; then
        $pufade --run-dir "$folder/run" -j 1 age --corner "$corner=$profile" --cells "$cells"
    fi
    $pufade --run-dir "$folder/run" -j 1 characterize --corners "$corner" --cells "$cells" --out "$folder"
} > "$log" 2>&1 || {
    echo "shard $folder failed ($corner: $cells); the end of $log:" >&2
    tail -n 20 "$log" >&2
    exit 1
}
