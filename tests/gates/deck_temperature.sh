#!/usr/bin/env bash
# Every ngspice deck a run kept carries the kit's temperature: reads nom_temperature from LIBERTY
# itself (awk, no Wulk code) and requires, in each FOLDER under RUN (each must exist and hold at
# least one deck):
#   - every circuit deck (*.cir, *.cir.sp, *.sp without .control) to set the temperature exactly
#     once (a `.temp` line or an option temp=), to that value;
#   - every control deck (*.sp with .control) together with the files it `source`s to set it
#     exactly once, to that value (so a control block cannot override it).
#   deck_temperature.sh LIBERTY RUN FOLDER...
# LIBERTY "kit:REL" is REL under the sky130A kit in $PDK_ROOT.
# Prints one FAIL line per deck (file and line) and a verdict line; exit 0 on PASS, 3 on FAIL, 1 when
# the check cannot run (no nom_temperature, a missing folder, a folder without decks).
set -u
[ $# -ge 3 ] || { echo "usage: deck_temperature.sh LIBERTY RUN FOLDER..."; exit 1; }
lib=$1; run=$2; shift 2
case "$lib" in kit:*) lib="${PDK_ROOT:?PDK_ROOT is not set}/sky130A/${lib#kit:}" ;; esac
[ -r "$lib" ] || { echo "deck temperature: cannot read Liberty $lib"; exit 1; }

# nom_temperature of the library group, with its line; the first one (cells do not carry it).
nom=$(awk '/^[ \t]*nom_temperature[ \t]*:/ { v = $0; sub(/^[^:]*:[ \t]*/, "", v); sub(/[ \t]*;.*$/, "", v);
                                              gsub(/"/, "", v); print v " " NR; exit }' "$lib")
[ -n "$nom" ] || { echo "deck temperature: no nom_temperature in $lib"; exit 1; }
nom_line=${nom#* }; nom=${nom% *}
awk -v v="$nom" 'BEGIN { exit !(v ~ /^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/) }' \
  || { echo "in $lib, line $nom_line: nom_temperature '$nom' is not a number"; exit 1; }
want="kit nom_temperature $nom ($lib, line $nom_line)"

# Temperature settings of one file: "LINE VALUE" per `.temp` line or option temp=, case-insensitive.
settings() {
  awk '{ l = tolower($0) }
       l ~ /^[ \t]*\.temp([ \t]|$)/ { n = split(l, w, /[ \t=]+/); print NR " " (n >= 2 ? w[2] : "?"); next }
       l ~ /^[ \t]*\.?options?[ \t]/ && match(l, /(^|[ \t])temp[ \t]*=[ \t]*[^ \t]+/) {
         s = substr(l, RSTART, RLENGTH); sub(/.*=[ \t]*/, "", s); print NR " " s }' "$1"
}

# Entries "VALUE<tab>FILE, line N" of one file.
entries() { settings "$1" | awk -v f="$1" '{ print $2 "\t" f ", line " $1 }'; }

fails=0; circuits=0; controls=0
judge() {   # judge DECK ENTRIES
  local deck=$1 list=$2 count value where
  count=$(printf '%s\n' "$list" | grep -c .)
  if [ "$count" -eq 0 ]; then
    echo "FAIL deck $deck: no .temp (ngspice would run at its default 27 degC); $want"; fails=$((fails + 1)); return
  fi
  if [ "$count" -gt 1 ]; then
    echo "FAIL deck $deck: $count temperature settings ($(printf '%s\n' "$list" | cut -f2 | paste -sd';' -)); $want"
    fails=$((fails + 1)); return
  fi
  value=$(printf '%s\n' "$list" | cut -f1); where=$(printf '%s\n' "$list" | cut -f2)
  if ! awk -v a="$value" -v b="$nom" 'BEGIN { exit !(a ~ /^[-+]?[0-9.]+(e[-+]?[0-9]+)?$/ && a + 0 == b + 0) }'; then
    echo "FAIL deck $deck: temperature $value in $where; $want"; fails=$((fails + 1))
  fi
}

for folder in "$@"; do
  dir="$run/$folder"
  [ -d "$dir" ] || { echo "deck temperature: no folder $dir"; exit 1; }
  found=0
  while IFS= read -r -d '' f; do
    found=1
    if grep -qi '^[ \t]*\.control' "$f"; then
      controls=$((controls + 1))
      list=$(entries "$f")
      # Files the control block sources, relative to the deck's folder (ngspice runs there).
      while read -r src; do
        [ -n "$src" ] || continue
        case "$src" in /*) p=$src ;; *) p=$(dirname "$f")/$src ;; esac
        if [ ! -r "$p" ]; then
          echo "FAIL deck $f: sources $src, which cannot be read"; fails=$((fails + 1)); continue
        fi
        list=$(printf '%s\n%s\n' "$list" "$(entries "$p")" | grep .)
      done < <(awk 'tolower($1) == "source" { print $2 }' "$f")
      judge "$f (with what it sources)" "$list"
    else
      circuits=$((circuits + 1))
      judge "$f" "$(entries "$f")"
    fi
  done < <(find "$dir" -type f \( -name '*.cir' -o -name '*.sp' \) -print0 | sort -z)
  [ "$found" -eq 1 ] || { echo "deck temperature: no deck (*.cir, *.sp) under $dir"; exit 1; }
done

if [ "$fails" -gt 0 ]; then
  echo "deck temperature: FAIL ($fails of $((circuits + controls)) decks; $circuits circuit, $controls control)"
  exit 3
fi
echo "deck temperature: PASS ($circuits circuit decks and $controls control decks at $nom degC; $want)"
