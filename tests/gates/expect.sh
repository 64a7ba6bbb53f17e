#!/usr/bin/env bash
# Runs a command that must end with a given exit status and print a line matching a pattern:
#   expect.sh STATUS PATTERN -- COMMAND...
# A must-fail case passes only when the command fails in the expected way: a crash, another exit
# status or a missing message is a failure of the case.
set -u
want=$1; pattern=$2; shift 2
[ "$1" = "--" ] && shift
out=$("$@" 2>&1); got=$?
printf '%s\n' "$out"
if [ "$got" -ne "$want" ]; then
  echo "EXPECT: exit status $got, wanted $want"; exit 1
fi
if ! printf '%s\n' "$out" | grep -E -q -- "$pattern"; then
  echo "EXPECT: no line matches '$pattern'"; exit 1
fi
echo "EXPECT: exit $want and a line matching '$pattern', as wanted"
