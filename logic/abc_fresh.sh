#!/bin/sh
# =============================================================================
# abc_fresh.sh    Yosys's ABC, started afresh for every abc call
# =============================================================================
# Yosys keeps one stock yosys-abc process and feeds it commands through a
# pipe; under a loaded machine that exchange deadlocked here, with Yosys
# waiting on ABC's output and ABC waiting on its input, both at no CPU. Yosys
# does that only for its stock executable, so naming this script as ABC
# (scratchpad abc.exe) makes every abc call run one batch ABC of its own.
exec yosys-abc "$@"
