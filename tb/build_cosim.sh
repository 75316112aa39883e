#!/bin/sh
# Build a d_cosim library with vlnggen: build_cosim.sh OUTDIR TOP SOURCE... [-- verilator options]
set -eu

if [ $# -lt 3 ]; then
    echo "usage: $0 OUTDIR TOP SOURCE... [-- verilator options, e.g. -GOFFSET_BAND0=3]" >&2
    exit 2
fi
out=$1
top=$2
shift 2
sources=""
while [ $# -gt 0 ] && [ "$1" != "--" ]; do
    [ -f "$1" ] || { echo "missing source $1" >&2; exit 1; }
    sources="$sources $(cd "$(dirname "$1")" && pwd)/$(basename "$1")"
    shift
done
[ $# -gt 0 ] && shift

ngspice_bin=$(command -v ngspice) || { echo "ngspice not found" >&2; exit 1; }
command -v verilator >/dev/null || { echo "verilator not found" >&2; exit 1; }
shim_dir=$(dirname "$ngspice_bin")/../share/ngspice/scripts/src
if [ ! -f "$shim_dir/verilator_shim.cpp" ]; then
    echo "vlnggen sources not found under $shim_dir" >&2
    exit 1
fi

mkdir -p "$out/$top"
cd "$out/$top"
rm -rf src _obj_dir .so

# The installed shim shifts an int by the bit index, so outputs above bit 31
# come out as copies of low bits. vlnggen looks in ./src before its own folder,
# so a widened copy goes there.
mkdir src
cp -r "$shim_dir/ngspice" src/
cp "$shim_dir/verilator_main.cpp" src/
sed 's/(1 << /((uint64_t)1 << /g' "$shim_dir/verilator_shim.cpp" > src/verilator_shim.cpp

# --x-initial-edge: a reset held low from time 0 still reaches the flops of the
# logic clock, which has no edge until reset is released.
# shellcheck disable=SC2086
ngspice vlnggen -- --top-module "$top" --x-initial-edge -Wno-fatal -j 2 "$@" $sources > build.log 2>&1 || true

# vlnggen names the library after a .v source; with .sv sources it is ".so"
if [ ! -f .so ]; then
    tail -20 build.log >&2
    echo "vlnggen produced no library for $top" >&2
    exit 1
fi
mv .so "../$top.so"
echo "built $out/$top.so"
