#!/usr/bin/env bash
# Characteriser tests, from the repository's root
set -euo pipefail
cd "$(dirname "$0")/../.."
exec tclsh tests/char/all.tcl
