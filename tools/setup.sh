#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# setup.sh   installs what the build and tests of spuram need
# ----------------------------------------------------------------------------
set -euo pipefail

# Debian packages
missing=()
command -v make    >/dev/null || missing+=(make)
command -v rsync   >/dev/null || missing+=(rsync)
command -v iverilog >/dev/null || missing+=(iverilog)
if [ ${#missing[@]} -gt 0 ]; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

# Python packages
python3 -m pip install -q --disable-pip-version-check -r requirements.txt

# Tools of the chip image, which no registry serves
status=0
for tool in ngspice iverilog vvp klayout openroad yosys signoff; do
    if ! command -v "$tool" >/dev/null; then
        echo "setup.sh: $tool not found" >&2
        status=1
    fi
done
if [ ! -f /usr/local/lib/ngspice/ivlng.so ] && [ ! -f /usr/lib/ngspice/ivlng.so ]; then
    echo "setup.sh: ngspice has no ivlng.so for d_cosim" >&2
    status=1
fi
if [ ! -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/models" ]; then
    echo "setup.sh: IHP SG13G2 models not found under PDK_ROOT" >&2
    status=1
fi
if [ ! -f "${FLOW_HOME:-}/platforms/ihp-sg13g2/config.mk" ]; then
    echo "setup.sh: FLOW_HOME does not hold the OpenROAD flow with ihp-sg13g2" >&2
    status=1
fi
exit $status
