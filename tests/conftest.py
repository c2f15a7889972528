import os
from concurrent.futures import ThreadPoolExecutor

import pytest

from gasketpad import probes, sizing
from gasketpad.cells import ain_top

# HBM runs on the extracted slot with the 2 ns rise that several test files
# compare with: bench, process, temp, res, cap and the on-resistance scale
ZAP_RUNS = {
    "hbm_ps_ss_hot": ("hbm_ps", "ss", 85.0, "high", "high", 1.0),
    "hbm_ps_ss_hot_ron2x": ("hbm_ps", "ss", 85.0, "high", "high", 2.0),
    "hbm_ps_ff_cold": ("hbm_ps", "ff", -40.0, "low", "low", 1.0),
    "hbm_pd_ss_hot": ("hbm_pd", "ss", 85.0, "high", "high", 1.0),
    "hbm_rail_ss_hot": ("hbm_rail", "ss", 85.0, "high", "high", 1.0),
}


@pytest.fixture(scope="session")
def slot():
    return ain_top.slot()


@pytest.fixture(scope="session")
def budget(slot):
    return sizing.zap_budget(slot)


@pytest.fixture(scope="session")
def zap_runs(tmp_path_factory):
    """Figures and waveforms of each run, by name, each in a folder of its own, one ngspice a core."""
    # the folders are made before the pool, because mktemp is not thread-safe
    folders = {name: tmp_path_factory.mktemp(name) for name in ZAP_RUNS}

    def one(name):
        bench, process, temp_c, res, cap, scale = ZAP_RUNS[name]
        return probes.zap_waves(bench, folders[name], process=process, temp_c=temp_c, res=res,
                                cap=cap, ron_scale=scale)
    workers = min(len(ZAP_RUNS), len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(zip(ZAP_RUNS, pool.map(one, ZAP_RUNS)))
