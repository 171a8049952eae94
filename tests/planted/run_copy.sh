#!/bin/bash
# Runs signoff sim on a copy of the project in /tmp with one planted patch applied
set -euo pipefail

patch_file=$1
shift
root=$(pwd)
name=$(basename "$patch_file" .patch)
copy=${PLANTED_ROOT:-/tmp/kash-planted}/$name

rm -rf "$copy"
mkdir -p "$copy"
tar -C "$root" --exclude=./.git --exclude=./build/signoff --exclude=./runs -cf - . | tar -C "$copy" -xf -

# a patch that does not apply stops the run
patch -d "$copy" -p1 --forward --batch < "$root/$patch_file"

cd "$copy"
run=0
for arguments in "$@"; do
    run=$((run + 1))
    echo "## $name: signoff sim signoff/kash.toml $arguments"
    start=$(date +%s)
    status=0
    # shellcheck disable=SC2086
    ${SIGNOFF:-signoff} sim signoff/kash.toml $arguments --out "$copy/out$run" > "$copy/out$run.log" 2>&1 || status=$?
    cat "$copy/out$run.log"
    echo "## exit status $status after $(( $(date +%s) - start )) s"

    # A crash or a run that gives no figure is no catch by a row, so it is named apart.
    missed=$(grep '^row [^,]*, missed' "$copy/out$run.log" || true)
    unmeasured=$(grep '^row [^,]*, not measured' "$copy/out$run.log" || true)
    if [ -n "$missed" ]; then
        echo "## caught by:"
        echo "$missed" | sed 's/^/##   /'
    elif [ -n "$unmeasured" ]; then
        echo "## caught by no row's figure: the run gave no value, so $(echo "$unmeasured" | wc -l) rows read not measured and fail a sign-off run"
    else
        echo "## caught by: nothing"
    fi
    echo
done
