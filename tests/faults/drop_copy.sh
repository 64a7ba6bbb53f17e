#!/usr/bin/env bash
# Removes a planted fault's source copy and its build (WORK/src, WORK/build: some 600 MB each) once
# the case has its verdict, keeping the patch, build and run logs and the run folder. The disk is
# shared; a dozen copies would otherwise hold several GB until the next CI run.
#   drop_copy.sh WORK
set -u
work=$1
case "$work" in */faults/*) ;; *) echo "drop_copy: '$work' is no planted fault's copy"; exit 1 ;; esac
rm -rf "$work/src" "$work/build"
