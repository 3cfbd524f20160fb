"""Op-amp alone against its block budget"""

import subprocess

import pytest

from phoq import ngspice

BENCHES = ngspice.ROOT / "benches"


@pytest.fixture(scope="module", params=["opamp_ac.sp", "opamp_classab_ac.sp"])
def figures(request):
    print(f"running benches/{request.param} at typical", flush=True)
    done = subprocess.run(["ngspice", "-b", request.param], cwd=BENCHES, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return ngspice.figures(done.stdout)


def test_systematic_offset_within_budget(figures):
    # A mirror that does not balance at equal pair currents shows here first
    assert abs(figures["offset_mv"]) <= figures["offset_budget_mv"] == 0.5


def test_gain_bandwidth_and_margin(figures):
    assert figures["a0_db"] >= 80.0
    assert figures["gbw_mhz"] >= 1.5
    assert figures["pm_deg"] >= 60.0
