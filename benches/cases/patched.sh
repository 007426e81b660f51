#!/bin/sh
# patched: one bench on a copy of the project with a review case's patch applied
# Usage (from the project's root): sh benches/cases/patched.sh CASE BENCH [signoff sim options]
set -eu
case=$1
bench=$2
shift 2
root=$(pwd)
dst=build/cases/$case
rm -rf "$dst"
mkdir -p "$dst"
tar --exclude=./build --exclude=./.git -cf - . | tar -C "$dst" -xf -
cd "$dst"
patch -p1 --quiet <"$root/benches/cases/$case.patch"
make --no-print-directory netlists logic >/dev/null
signoff sim signoff/filter.toml "$bench" "$@" --out build/sim
