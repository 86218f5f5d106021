#!/usr/bin/env python3
# ------------------------------------------------------------------------
# logic_reset.py   serial port reset test in Icarus, unknown outputs
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import logic_bench

BENCH  = Path("benches/logic/forvel_ctl_reset_tb.sv")
FIGURE = "unknown_outputs"

if __name__ == "__main__":
    sys.exit(logic_bench.main(BENCH, FIGURE, "Run the serial port reset test and print its unknown output count."))
