#!/usr/bin/env bash
# Install what the Eggref benches and tests use
set -euo pipefail

# install packages
echo "setup: installing Debian and Python packages"
export DEBIAN_FRONTEND=noninteractive PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1
apt-get update -qq
apt-get install -y -qq make patch coreutils rsync > /dev/null
python3 -m pip install -q numpy pytest klayout matplotlib

# check the tools that come with the machine
for tool in ngspice signoff; do
    command -v "$tool" > /dev/null || { echo "setup: missing tool: $tool"; exit 1; }
done
models="${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice"
[ -f "$models" ] || { echo "setup: missing sky130A models: $models"; exit 1; }
echo "setup: done"
