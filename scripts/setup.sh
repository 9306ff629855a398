#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
venv=$root/build/venv

# system packages
missing=""
for tool in make patch; do
    command -v "$tool" >/dev/null 2>&1 || missing="$missing $tool"
done
if ! python3 -m venv --help >/dev/null 2>&1 || ! python3 -c "import ensurepip" >/dev/null 2>&1; then
    missing="$missing python3-venv"
fi
if [ -n "$missing" ]; then
    apt-get update -qq
    apt-get install -y -qq $missing
fi

# python packages, in the project's own environment because a distribution's python3 refuses pip
if [ ! -x "$venv/bin/python" ]; then
    python3 -m venv "$venv"
fi
"$venv/bin/python" -m pip install --quiet --disable-pip-version-check pytest numpy matplotlib gdstk

# tools this project runs but does not install
for tool in ngspice iverilog vvp openvaf signoff; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "setup: $tool is not on PATH" >&2
        exit 1
    fi
done
if [ ! -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ]; then
    echo "setup: the IHP SG13G2 kit is not under ${PDK_ROOT:-/opt/pdk}" >&2
    exit 1
fi
