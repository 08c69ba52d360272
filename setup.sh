#!/bin/sh
# Installs what the build, the tests and the benches need on a fresh Debian machine.
set -eu
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq make patch >/dev/null
python3 -m pip install -q --disable-pip-version-check -r "$(dirname "$0")/requirements.txt"
