import os
import shutil
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from gasketpad import hbm, probes, slot_budget, zap_reduction
from gasketpad.cells import ain_top

# HBM runs on the extracted slot with the 2 ns rise that several test files
# compare with: bench, process, temp, res, cap, the on-resistance scale and
# the bench copy's reduction, the longest first, then in the order in which
# the test files first need them
ZAP_RUNS = {
    "hbm_ps_ss_cold_whole": ("hbm_ps", "ss", -40.0, "high", "high", 1.0, zap_reduction.WHOLE),
    "hbm_ps_ss_cold_rule": ("hbm_ps", "ss", -40.0, "high", "high", 1.0, zap_reduction.RULE),
    "hbm_ps_ss_cold_stronger_rule": ("hbm_ps", "ss", -40.0, "high", "high", 1.0,
                                     hbm.Reduction(ratio=1e-2, lumped=False)),
    "hbm_ps_ss_hot": ("hbm_ps", "ss", 85.0, "high", "high", 1.0, hbm.BENCH_REDUCTION),
    "hbm_ps_ss_hot_ron2x": ("hbm_ps", "ss", 85.0, "high", "high", 2.0, hbm.BENCH_REDUCTION),
    "hbm_pd_ss_hot": ("hbm_pd", "ss", 85.0, "high", "high", 1.0, hbm.BENCH_REDUCTION),
    "hbm_rail_ss_hot": ("hbm_rail", "ss", 85.0, "high", "high", 1.0, hbm.BENCH_REDUCTION),
    "hbm_ps_ff_cold": ("hbm_ps", "ff", -40.0, "low", "low", 1.0, hbm.BENCH_REDUCTION),
    "hbm_ns_ss_hot": ("hbm_ns", "ss", 85.0, "high", "high", 1.0, hbm.BENCH_REDUCTION),
    "hbm_nd_ss_hot": ("hbm_nd", "ss", 85.0, "high", "high", 1.0, hbm.BENCH_REDUCTION),
    "hbm_ps_ss_cold": ("hbm_ps", "ss", -40.0, "high", "high", 1.0, hbm.BENCH_REDUCTION),
    "hbm_ps_ss_cold_default_chgtol": ("hbm_ps", "ss", -40.0, "high", "high", 1.0,
                                      zap_reduction.DEFAULT_CHGTOL),
}


def zap(name, folder):
    bench, process, temp_c, res, cap, scale, reduction = ZAP_RUNS[name]
    return probes.zap_waves(bench, folder, process=process, temp_c=temp_c, res=res, cap=cap,
                            ron_scale=scale, reduction=reduction)


class ZapRuns:
    """The runs in the background, each in a folder of its own; a run's figures and waves wait for it."""

    def __init__(self, workers):
        self.folder = Path(tempfile.mkdtemp(prefix="gasketpad-zaps-"))
        self.pool = ThreadPoolExecutor(max_workers=workers)
        self.runs = {name: self.pool.submit(zap, name, self.folder / name) for name in ZAP_RUNS}

    def __getitem__(self, name):
        return self.runs[name].result()

    def close(self):
        for run in self.runs.values():
            run.cancel()
        self.pool.shutdown(wait=True)
        shutil.rmtree(self.folder, ignore_errors=True)


STARTED = {}


def pytest_collection_finish(session):
    # The runs start as soon as a selected test needs them, one core being
    # left to the tests that run meanwhile.
    if session.config.option.collectonly:
        return
    if any("zap_runs" in item.fixturenames for item in session.items):
        cores = len(os.sched_getaffinity(0))
        STARTED["runs"] = ZapRuns(max(1, min(len(ZAP_RUNS), cores - 1)))


def pytest_sessionfinish(session):
    runs = STARTED.pop("runs", None)
    if runs:
        runs.close()


@pytest.fixture(scope="session")
def slot():
    return ain_top.slot()


@pytest.fixture(scope="session")
def budget(slot):
    return slot_budget.zap_budget(slot)


@pytest.fixture(scope="session")
def zap_runs():
    """Figures and waveforms of each run, by name."""
    if "runs" not in STARTED:
        pytest.fail("the HBM runs were not started at collection")
    return STARTED["runs"]
