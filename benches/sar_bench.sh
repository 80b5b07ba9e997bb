#!/bin/sh
# Gain-search logic in d_cosim around the behavioural model (--rtl FILE runs another RTL)
set -eu
exec python3 benches/sar_bench.py "$@"
