#!/bin/sh

cd "$(dirname "$0")/../.." || exit 1

fail() {
    echo "$1"
    echo "0 passed, 1 failed"
    exit 1
}

[ -n "$PYTHON_EXE" ] || fail "PYTHON_EXE is not set, so layout/rules.py cannot be tested"
[ -x "$PYTHON_EXE" ] || fail "PYTHON_EXE ($PYTHON_EXE) is not an executable"
"$PYTHON_EXE" -c 'import klayout.db' 2>/dev/null \
    || fail "$PYTHON_EXE cannot import klayout.db, so layout/rules.py cannot be tested"

"$PYTHON_EXE" tests/layout/test_rules.py
