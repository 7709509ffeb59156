#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# setup.sh    Install and check what Ovnix uses
# ----------------------------------------------------------------------------
set -euo pipefail

# Debian packages
need=()
for pair in make:make patch:patch rsync:rsync tclsh:tcl; do
  command -v "${pair%%:*}" >/dev/null 2>&1 || need+=("${pair#*:}")
done
if [ ${#need[@]} -gt 0 ]; then
  echo "setup: installing ${need[*]}"
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${need[@]}"
fi

# Rust toolchain, as the Makefile finds it
cargo="${CARGO:-$(command -v cargo || true)}"
if [ -z "$cargo" ] || [ ! -x "$cargo" ]; then
  echo "setup: cargo is missing: put it on PATH, or install Rust with rustup into ~/.cargo, where the Makefile looks"
  exit 1
fi
"$cargo" --version >/dev/null 2>&1 || { echo "setup: $cargo does not run (is RUSTUP_HOME set?)"; exit 1; }
echo "setup: cargo is $cargo"

# Tools of the chip machine, which no registry serves
for tool in ngspice yosys sta signoff; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is missing from PATH"; exit 1; }
done
ngspice --version 2>/dev/null | grep -q 'ngspice-45' || { echo "setup: ngspice 45 is needed"; exit 1; }

# Process kit
: "${PDK_ROOT:?setup: PDK_ROOT must name the folder that holds ihp-sg13g2, as make sets it by default}"
echo "setup: kit under $PDK_ROOT/ihp-sg13g2"
[ -f "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" ] \
  || { echo "setup: no ihp-sg13g2 under $PDK_ROOT"; exit 1; }

echo "setup: ready"
