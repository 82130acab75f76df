#!/usr/bin/env bash
# =============================================================================
# yosys_fresh_abc.sh    Yosys for the OpenROAD flow, with ABC started afresh
# =============================================================================
# Stands in as the flow's YOSYS_EXE. Each Tcl script given with -c runs after
# a prelude that names logic/abc_fresh.sh as ABC, so that every abc call of
# the flow's synthesis starts its own batch ABC (see abc_fresh.sh).
set -euo pipefail

here="$(cd "$(dirname "$0")" && pwd)"
: "${STROBE_YOSYS:?STROBE_YOSYS must name the Yosys to run}"
prelude_dir="${TMPDIR:-/tmp}"

arguments=()
while [ "$#" -gt 0 ]; do
  if [ "$1" = "-c" ] && [ "$#" -ge 2 ]; then
    prelude="$(mktemp "$prelude_dir/yosys_prelude_XXXXXX.tcl")"
    printf 'yosys scratchpad -set abc.exe %s\nsource %s\n' "$here/abc_fresh.sh" "$(realpath "$2")" > "$prelude"
    arguments+=("-c" "$prelude")
    shift 2
  else
    arguments+=("$1")
    shift
  fi
done
exec "$STROBE_YOSYS" "${arguments[@]}"
