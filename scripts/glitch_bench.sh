#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# glitch_bench.sh    ovnix glitch against ngspice on the same networks
# ----------------------------------------------------------------------------
#
# Usage: scripts/glitch_bench.sh prepare|glitch|spice CASE, with CASE fixture
# (five nets of the OpenRCX fixture), tree (a generated victim of 1,000
# nodes) or design (every analysed net of the routed design, design-wide).
# Time the glitch and spice steps as whole processes.
set -euo pipefail
cd "$(dirname "$0")/.."

ovnix=target/release/ovnix
dir=build/bench
fixture=tests/fixtures/openrcx/xtalk_small.spef
fixture_nets="parity y[0] y[1] y[2] y[3]"
export PDK=ihp-sg13g2

glitch_fixture() {
  for net in $fixture_nets; do
    "$ovnix" glitch --spef "$fixture" --victim "$net" --aggr-slew 40ps --port-load 5fF "$@" > /dev/null
  done
}

design=tests/fixtures/routed_core/routed_core.spef
design_options=(--aggr-slew 40ps --port-driver sg13g2_buf_1:X --port-load 5fF)

glitch_design() {
  "$ovnix" glitch --spef "$design" "${design_options[@]}" "$@" > /dev/null 2>&1
}

glitch_tree() {
  "$ovnix" glitch --spef "$dir/tree1000.spef" --victim v --aggr-slew 40ps --state "A=1 B=1 C=1" "$@" > /dev/null
}

case "${1:-}:${2:-}" in
  prepare:fixture)
    mkdir -p "$dir/fixture"
    for net in $fixture_nets; do
      "$ovnix" glitch --spef "$fixture" --victim "$net" --aggr-slew 40ps --port-load 5fF \
        --write-deck "$dir/fixture/$(echo "$net" | tr -c 'A-Za-z0-9_\n' _).sp" > /dev/null
    done ;;
  prepare:tree)
    mkdir -p "$dir"
    python3 scripts/tree_spef.py "$dir/tree1000.spef"
    glitch_tree --write-deck "$dir/tree1000.sp" ;;
  prepare:design)
    rm -rf "$dir/design" && mkdir -p "$dir/design"
    glitch_design
    csv=build/glitch/hot-slow/routed_core.design.csv
    nets=$(awk -F, 'NR > 1 && $3 == "analysed" { print $1 }' "$csv" | sort -u)
    for net in $nets; do
      "$ovnix" glitch --spef "$design" --victim "$net" "${design_options[@]}" \
        --write-deck "$dir/design/$(echo "$net" | tr -c 'A-Za-z0-9_\n' _).sp" > /dev/null
    done
    echo "prepare: $(echo "$nets" | wc -w) nets, $(ls "$dir/design" | wc -l) decks" ;;
  glitch:fixture) glitch_fixture ;;
  glitch:design)  glitch_design ;;
  glitch:tree)    glitch_tree ;;
  spice:fixture)
    for deck in "$dir"/fixture/*.sp; do
      (cd "$dir/fixture" && ngspice -b "$(basename "$deck")" > /dev/null 2>&1)
    done ;;
  spice:design)
    for deck in "$dir"/design/*.sp; do
      (cd "$dir/design" && ngspice -b "$(basename "$deck")" > /dev/null 2>&1)
    done ;;
  spice:tree)
    (cd "$dir" && ngspice -b tree1000.sp > /dev/null 2>&1) ;;
  *)
    echo "usage: $0 prepare|glitch|spice fixture|tree|design" >&2
    exit 2 ;;
esac
