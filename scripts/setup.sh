#!/usr/bin/env bash
# Pendith Python environment

set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
venv="$root/build/venv"
packages=(numpy pytest matplotlib)

# Make the virtual environment
# Debian's own python3 refuses pip installs into the system, and its venv
# module comes in a package of its own, so install that when it is missing.
if [ ! -x "$venv/bin/python3" ]; then
    echo "setup: virtual environment in build/venv"
    mkdir -p "$root/build"
    if ! python3 -m venv "$venv" 2>/dev/null; then
        rm -rf "$venv"
        echo "setup: installing python3-venv"
        apt-get update -qq
        apt-get install -y -qq python3-venv
        python3 -m venv "$venv"
    fi
fi

# Install the packages that the scripts and tests import
echo "setup: installing ${packages[*]}"
"$venv/bin/python3" -m pip install --quiet --no-cache-dir --disable-pip-version-check "${packages[@]}"
"$venv/bin/python3" -c "import numpy, pytest, matplotlib" || { echo "setup: FAILED: a package does not import"; exit 1; }
echo "setup: done, $("$venv/bin/python3" --version)"
