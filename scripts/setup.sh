#!/bin/sh
set -eu

# system packages
missing=""
for tool in make patch; do
    command -v "$tool" >/dev/null 2>&1 || missing="$missing $tool"
done
if [ -n "$missing" ]; then
    apt-get update -qq
    apt-get install -y -qq $missing
fi

# python packages
python3 -m pip install --quiet --disable-pip-version-check pytest numpy

# tools this project runs but does not install
for tool in ngspice iverilog vvp signoff; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "setup: $tool is not on PATH" >&2
        exit 1
    fi
done
if [ ! -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ]; then
    echo "setup: the IHP SG13G2 kit is not under ${PDK_ROOT:-/opt/pdk}" >&2
    exit 1
fi
