#!/usr/bin/env bash
# Python environments
set -euo pipefail

KPEX_VERSION=0.6.12
KLAYOUT_MODULE_VERSION=0.30.12
UV_VERSION=0.13.15

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"

# Keep uv off the network for interpreters and out of HOME for its cache
export UV_PYTHON_DOWNLOADS=never
export UV_CACHE_DIR=${UV_CACHE_DIR:-$root/build/cache/uv}

# Trust the system certificate store, because the registries may be reached through a proxy with its own CA
export UV_SYSTEM_CERTS=1

started=$SECONDS

say() {
    echo "setup_venvs: $*"
}

# Print the first candidate interpreter that runs and has the wanted version
find_python() {
    local wanted=$1 candidate found
    shift
    for candidate in "$@"; do
        [ -n "$candidate" ] || continue
        found=$("$candidate" -c 'import sys; print("%d.%d" % sys.version_info[:2])' 2>/dev/null) || continue
        if [ "$found" = "$wanted" ]; then
            command -v "$candidate"
            return 0
        fi
    done
    return 1
}

# Check that a virtual environment runs the wanted Python version
venv_has() {
    local venv=$1 wanted=$2
    [ -x "$venv/bin/python" ] &&
        [ "$("$venv/bin/python" -c 'import sys; print("%d.%d" % sys.version_info[:2])' 2>/dev/null)" = "$wanted" ]
}

# Locate the interpreters
pyenv_root=${PYENV_ROOT:-/root/.pyenv}
python311=$(find_python 3.11 "${PYTHON311:-}" python3 \
    "$pyenv_root"/versions/3.11.*/bin/python /root/.pyenv/versions/3.11.*/bin/python python3.11) || {
    say "no Python 3.11 found (set PYTHON311)" >&2
    exit 1
}
python312=$(find_python 3.12 "${PYTHON312:-}" /root/.pyenv/versions/3.12.1/bin/python python3.12 \
    "$pyenv_root"/versions/3.12.*/bin/python /root/.pyenv/versions/3.12.*/bin/python) || {
    say "no Python 3.12 found (set PYTHON312)" >&2
    exit 1
}
say "Python 3.11 is $python311"
say "Python 3.12 is $python312"

# Create the project environment
if venv_has .venv 3.11; then
    say ".venv exists"
else
    say "creating .venv"
    rm -rf .venv
    "$python311" -m venv .venv
fi

# Bootstrap uv, falling back to pip when PyPI has no usable wheel
uv=""
if [ -x .venv/bin/uv ] || .venv/bin/python -m pip install --quiet --disable-pip-version-check "uv==$UV_VERSION"; then
    uv=$root/.venv/bin/uv
    say "using $("$uv" --version)"
else
    say "uv is not installable, using pip"
fi

# Install the project with its test extras
say "installing kokif into .venv"
if [ -n "$uv" ]; then
    "$uv" pip install --quiet --python .venv/bin/python -e ".[test]"
else
    .venv/bin/python -m pip install --quiet --disable-pip-version-check -e ".[test]"
fi

# Create the extraction environment
if venv_has .venv-pex 3.12; then
    say ".venv-pex exists"
else
    say "creating .venv-pex"
    rm -rf .venv-pex
    if [ -n "$uv" ]; then
        "$uv" venv --quiet --python "$python312" .venv-pex
    else
        "$python312" -m venv .venv-pex
    fi
fi

# Install klayout-pex unless the pinned version is already there
installed=$(.venv-pex/bin/python -c 'import importlib.metadata as m; print(m.version("klayout-pex"))' 2>/dev/null || true)
if [ "$installed" = "$KPEX_VERSION" ]; then
    say "klayout-pex $KPEX_VERSION is installed"
else
    say "installing klayout-pex $KPEX_VERSION into .venv-pex"
    if [ -n "$uv" ]; then
        "$uv" pip install --quiet --python .venv-pex/bin/python \
            "klayout-pex==$KPEX_VERSION" "klayout==$KLAYOUT_MODULE_VERSION"
    else
        .venv-pex/bin/python -m pip --version >/dev/null 2>&1 || .venv-pex/bin/python -m ensurepip --default-pip >/dev/null
        .venv-pex/bin/python -m pip install --quiet --disable-pip-version-check \
            "klayout-pex==$KPEX_VERSION" "klayout==$KLAYOUT_MODULE_VERSION"
    fi
fi

# Check both environments
.venv/bin/python -c 'import jinja2, pytest, kokif'
say "$(.venv-pex/bin/kpex --version)"
say "done in $((SECONDS - started)) s"
