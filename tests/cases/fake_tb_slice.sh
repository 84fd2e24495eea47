#!/bin/sh
# Stands in for the Verilator binary: prints the file named by FAKE_OUTPUT and exits with FAKE_EXIT.
cat "$FAKE_OUTPUT"
exit "${FAKE_EXIT:-0}"
