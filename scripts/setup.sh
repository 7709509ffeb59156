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

# Rust toolchain
export RUSTUP_HOME="${RUSTUP_HOME:-/root/.rustup}"
export PATH="$PATH:/root/.cargo/bin"
command -v cargo >/dev/null || { echo "setup: cargo is missing"; exit 1; }

# Tools of the chip machine, which no registry serves
for tool in ngspice yosys sta signoff; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is missing from PATH"; exit 1; }
done
ngspice --version 2>/dev/null | grep -q 'ngspice-45' || { echo "setup: ngspice 45 is needed"; exit 1; }

# Process kit
: "${PDK_ROOT:?setup: PDK_ROOT must name the folder that holds ihp-sg13g2}"
[ -f "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" ] \
  || { echo "setup: no ihp-sg13g2 under $PDK_ROOT"; exit 1; }

echo "setup: ready"
