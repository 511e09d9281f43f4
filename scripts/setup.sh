#!/usr/bin/env bash
# Set-up: installs the Debian packages the project uses when they are missing, and checks the tools
# that come with the machine (they have no package here). Exits non-zero on anything missing.
set -euo pipefail

# PACKAGES
missing=()
command -v tclsh >/dev/null || missing+=(tcl)
command -v make >/dev/null || missing+=(make)
command -v patch >/dev/null || missing+=(patch)
command -v python3 >/dev/null || missing+=(python3)
if ((${#missing[@]})); then
  sudo_cmd=""
  [ "$(id -u)" = 0 ] || sudo_cmd="sudo"
  $sudo_cmd apt-get update -qq
  $sudo_cmd apt-get install -y -qq "${missing[@]}"
fi

# TOOLS OF THE MACHINE
for tool in ngspice iverilog verilator signoff; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is missing and has no package here" >&2; exit 1; }
done
ngspice -v 2>&1 | grep -q "KLU" || { echo "setup: this ngspice has no KLU solver" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -f "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ] \
  || { echo "setup: the SKY130 kit is missing under PDK_ROOT" >&2; exit 1; }
echo "setup: tools and kit found"
