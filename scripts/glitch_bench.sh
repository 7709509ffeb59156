#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# glitch_bench.sh    ovnix glitch against ngspice on the same networks
# ----------------------------------------------------------------------------
#
# Usage: scripts/glitch_bench.sh prepare|glitch|spice CASE, with CASE fixture
# (the OpenRCX nets that glitch runs today) or tree (a generated victim of
# 1,000 nodes). Time the glitch and spice steps as whole processes.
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
  glitch:fixture) glitch_fixture ;;
  glitch:tree)    glitch_tree ;;
  spice:fixture)
    for deck in "$dir"/fixture/*.sp; do
      (cd "$dir/fixture" && ngspice -b "$(basename "$deck")" > /dev/null 2>&1)
    done ;;
  spice:tree)
    (cd "$dir" && ngspice -b tree1000.sp > /dev/null 2>&1) ;;
  *)
    echo "usage: $0 prepare|glitch|spice fixture|tree" >&2
    exit 2 ;;
esac
