from dataclasses import replace

import pytest

from bench import bench_text, run
from elect.blocks import Ota3
from elect.sizing.ota3 import CAPACITOR_STEP_UM, read_point

PHASE_MARGIN_ROW_DEG = 45.0
RINGING_ROW_MV = 1.0

# review case DR1: CC2 of 30 fF lets the inner loop ring. It is built from one
# 43.0 fF unit of the sizing step, as in the runs of doc/ota3_benches.rst.
SMALL_CC2_F = 30e-15


@pytest.fixture(scope="module")
def small_cc2():
    cells = Ota3(replace(read_point(), cc2=SMALL_CC2_F), unit_um=CAPACITOR_STEP_UM).netlist()
    return run(bench_text("loop"), outputs=("loop.txt",), post_bench="loop", cells=cells).figures


def test_small_cc2_misses_the_phase_margin(small_cc2):
    assert small_cc2["pm_deg"] < PHASE_MARGIN_ROW_DEG


def test_small_cc2_fails_the_ringing_row(small_cc2):
    assert small_cc2["ring_mv"] > RINGING_ROW_MV
