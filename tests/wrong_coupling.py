"""Wrong forms of the hand coupling that the comparisons with simulation must catch."""
from gasketpad import sizing

GATE_LOAD = sizing.gate_load
COUPLING = sizing.coupling


def swapped_gate_load(width_um, length_nm=sizing.FINGER_L_NM):
    """The gate load with its drain and source sides swapped."""
    load = GATE_LOAD(width_um, length_nm)
    return sizing.GateLoad(load.source_pf, load.drain_pf)


def halved_ctimer_coupling(ctimer_pf, width_um, length_nm=sizing.FINGER_L_NM):
    """The coupling with half of Ctimer."""
    return COUPLING(ctimer_pf / 2, width_um, length_nm)
