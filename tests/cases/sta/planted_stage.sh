#!/usr/bin/env bash
# Planted case of gate e: one stage of a timed path is off while the other path passes.
#   planted_stage.sh WULK LIBERTY BASE_RUN CELL TARGET_PCT OUT -- TIMED_PATH_ARGS...
# Reads the arrivals of a timed-path run of LIBERTY (BASE_RUN/timed_path_result.tsv, the stages of
# BASE_RUN/chain.v, its path key in BASE_RUN/timed_path_used.json) and writes OUT/planted.lib:
# LIBERTY with every cell_rise and cell_fall value of cell CELL times one factor k, so that the
# path's delay by OpenSTA comes out TARGET_PCT % off ngspice's on the edge that reaches it first.
# k is first set as if the path delay grew by (k - 1) times CELL's stage delays, then corrected once
# from what that Liberty gave (OpenSTA's effective capacitance on the RC nets follows the driver's
# tables, so the stage does not scale exactly). Each try runs
#   WULK timed-path --liberty OUT/planted.lib --run OUT TIMED_PATH_ARGS...
# The last try's output is printed and its exit status returned, after checking that the path's
# worst error there is past the limit, on TARGET_PCT's side and within 0.3 % of it; exit 2 with a
# line 'planted stage: ...' when that check, the factor or an input fails.
set -u
[ $# -ge 7 ] && [ "$7" = "--" ] || {
  echo "usage: planted_stage.sh WULK LIBERTY BASE_RUN CELL TARGET_PCT OUT -- TIMED_PATH_ARGS..."; exit 2; }
wulk=$1; lib=$2; base=$3; cell=$4; target=$5; out=$6; shift 7
tsv=$base/timed_path_result.tsv
for f in "$lib" "$tsv" "$base/chain.v" "$base/timed_path_used.json"; do
  [ -r "$f" ] || { echo "planted stage: cannot read $f"; exit 2; }
done
path=$(sed -n 's/^ *"path": "\([^"]*\)".*/\1/p' "$base/timed_path_used.json")
[ -n "$path" ] || { echo "planted stage: no path key in $base/timed_path_used.json"; exit 2; }
# Instances of CELL in the chain: lines "CELL uK (...".
insts=$(awk -v c="$cell" '$1 == c && $2 ~ /^u[0-9]+$/ { print $2 }' "$base/chain.v" | paste -sd' ' -)
[ -n "$insts" ] || { echo "planted stage: cell $cell is no stage of $base/chain.v"; exit 2; }

# Per edge of BASE_RUN: "EDGE ERROR_PCT K", K the factor that would bring the edge to TARGET_PCT if
# the path delay grew by (K - 1) times the delay of CELL's stages (arrival at the instance's output
# pin less that at its input pin).
edges=$(awk -F'\t' -v insts="$insts" -v t="$target" '
  NR == 1 { if ($1 != "input_edge" || $2 != "pin" || $3 != "sta_ns" || $4 != "spice_ns") bad = "header " $0; next }
  NF != 4 { bad = "line " NR ": " $0; next }
  { edge[$1] = 1
    if ($2 == "out") { sta[$1] = $3; spice[$1] = $4 }
    split($2, w, "/"); n = split(insts, list, " ")
    # The first stage input pin is the input port node, left out of the table: its arrival is 0.
    for (i = 1; i <= n; i++)
      if (w[1] == list[i]) {
        if (w[1] == "u1") d[$1] += $3
        else if (!(($1, w[1]) in first)) first[$1, w[1]] = $3
        else d[$1] += $3 - first[$1, w[1]]
      } }
  END {
    if (bad != "") { print "bad " bad; exit }
    for (e in edge) {
      if (!(e in sta) || !(e in d) || d[e] <= 0 || spice[e] <= 0) { print "bad edge " e ": no path delay or stage delay"; exit }
      printf "%s %.9f %.9f\n", e, 100 * (sta[e] - spice[e]) / spice[e], 1 + ((1 + t / 100) * spice[e] - sta[e]) / d[e]
    } }' "$tsv")
case "$edges" in bad*|"") echo "planted stage: in $tsv: ${edges#bad }"; exit 2 ;; esac
# The edge that reaches TARGET_PCT with the factor nearest 1.
k=$(printf '%s\n' "$edges" | awk -v t="$target" '{ if (k == "" || (t > 0 && $3 < k) || (t < 0 && $3 > k)) k = $3 } END { print k }')
mkdir -p "$out" || { echo "planted stage: cannot make $out"; exit 2; }
log=$out/timed_path.out

# plant K ARGS...: writes OUT/planted.lib with factor K, runs timed-path with ARGS; sets rc, worst,
# worst_edge and limit.
plant() {
  local f=$1 line
  shift
  awk -v k="$f" 'BEGIN { exit !(k > 0) }' || { echo "planted stage: factor $f is not positive: the stage cannot carry $target %"; exit 2; }
  echo "planted stage: cell_rise and cell_fall of $cell ($insts of $path) times $f for $target % on $path"
  # Scales the numbers of each values(...) inside the cell_rise and cell_fall groups of cell CELL.
  awk -v c="$cell" -v k="$f" '
    /^[ \t]*cell[ \t]*\(/ { incell = index($0, "\"" c "\"") > 0 || index($0, "(" c ")") > 0; if (incell) cells++ }
    incell && /^[ \t]*cell_(rise|fall)[ \t]*\(/ { intab = 1 }
    intab && /^[ \t]*values[ \t]*\(/ { invals = 1 }
    invals {
      line = $0; res = ""
      while (match(line, /[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?/)) {
        res = res substr(line, 1, RSTART - 1) sprintf("%.10g", substr(line, RSTART, RLENGTH) * k)
        line = substr(line, RSTART + RLENGTH)
      }
      $0 = res line
      if ($0 ~ /\)[ \t]*;/) { invals = 0; intab = 0; tables++ }
    }
    { print }
    END { if (cells != 1 || tables < 2) { print "planted stage: cell " c " found " cells + 0 " times, " tables + 0 " tables scaled" > "/dev/stderr"; exit 1 } }
  ' "$lib" > "$out/planted.lib" || exit 2
  "$wulk" timed-path --liberty "$out/planted.lib" --run "$out" "$@" > "$log" 2>&1
  rc=$?
  # The planted path's worst edge: 'worst path: KEY in EDGE -> out: ... error +10.500 % ... limit 10.000 %'.
  line=$(grep "^worst path: $path in [a-z]* -> out: " "$log")
  worst=$(printf '%s\n' "$line" | sed -n 's/.* error \([-+][0-9.]*\) %.*/\1/p')
  worst_edge=$(printf '%s\n' "$line" | sed -n "s/^worst path: $path in \([a-z]*\) -> out: .*/\1/p")
  limit=$(printf '%s\n' "$line" | sed -n 's/.* limit \([0-9.]*\) %.*/\1/p')
  [ -n "$worst" ] && [ -n "$worst_edge" ] && [ -n "$limit" ] || {
    cat "$log"; echo "planted stage: no worst-path line of $path in the output"; exit 2; }
}

plant "$k" "$@"
# One correction: the factor on the line through (1, the edge's error in BASE_RUN) and (k, worst).
base_err=$(printf '%s\n' "$edges" | awk -v e="$worst_edge" '$1 == e { print $2 }')
k2=$(awk -v k="$k" -v w="$worst" -v b="$base_err" -v t="$target" \
       'BEGIN { if (b == "" || w == b) print ""; else printf "%.9f\n", 1 + (k - 1) * (t - b) / (w - b) }')
[ -n "$k2" ] || { echo "planted stage: no correction from a worst error of $worst % on the $worst_edge edge"; exit 2; }
plant "$k2" "$@"
cat "$log"
if ! awk -v w="$worst" -v t="$target" -v l="$limit" 'BEGIN {
       a = (w < 0 ? -w : w); at = (t < 0 ? -t : t)
       exit !(l > 0 && w * t > 0 && a > l && a <= at + 0.3 && a >= at - 0.3) }'; then
  echo "planted stage: worst error of $path is $worst %, not past the limit $limit % and within 0.3 of $target %"
  exit 2
fi
echo "planted stage: $path misses with a worst error of $worst % (limit $limit %) on the $worst_edge edge, as planted"
exit $rc
