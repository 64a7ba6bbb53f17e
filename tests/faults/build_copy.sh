#!/usr/bin/env bash
# Builds a copy of the source tree for a planted fault: copies every file git knows or would add of
# SRC_DIR into WORK/src, applies PATCH (a deliberate test bug; "-" for none) and builds the copy's
# wulk (target wulk only) into WORK/build through ccache. Every copy lies at FAULTS/<name>/src with
# its build at FAULTS/<name>/build, and ccache rewrites paths below FAULTS (CCACHE_BASEDIR) and does
# not hash the build folder, so the objects of files the patch leaves alone come from the cache
# that the pristine copy (fault case fault_build_cache) filled. Prints nothing on success.
#   build_copy.sh SRC_DIR WORK PATCH
set -u
src=$(realpath "$1"); work=$(realpath -m "$2"); patch_file=$3
faults=$(dirname "$work")
command -v ccache >/dev/null || { echo "FAULT: ccache not found (.ci/setup installs it)"; exit 1; }
rm -rf "$work"; mkdir -p "$work/src"
( cd "$src" && git ls-files -z --cached --others --exclude-standard | xargs -0 cp --parents -t "$work/src" ) \
  || { echo "FAULT: could not copy the source tree"; exit 1; }
if [ "$patch_file" != "-" ]; then
  ( cd "$work/src" && patch -p1 --forward < "$(realpath "$patch_file")" ) > "$work/patch.out" 2>&1 \
    || { cat "$work/patch.out"; echo "FAULT: the patch does not apply"; exit 1; }
fi
export CCACHE_DIR="$faults/ccache" CCACHE_BASEDIR="$faults" CCACHE_NOHASHDIR=true
# The product's optimisation (-O2, as RelWithDebInfo) without its debug information: the copy only runs
# once, and its compile and link take less time and disk without it.
cmake -S "$work/src" -B "$work/build" -DCMAKE_BUILD_TYPE=RelWithDebInfo "-DCMAKE_CXX_FLAGS_RELWITHDEBINFO=-O2 -DNDEBUG" \
  -DCMAKE_CXX_COMPILER_LAUNCHER=ccache \
  >"$work/configure.out" 2>&1 || { cat "$work/configure.out"; echo "FAULT: configure failed"; exit 1; }
cmake --build "$work/build" --target wulk -j "${WULK_FAULT_JOBS:-2}" >"$work/build.out" 2>&1 \
  || { tail -30 "$work/build.out"; echo "FAULT: build of the copy failed"; exit 1; }
