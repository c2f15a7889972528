"""Wrong forms of the hand coupling that the comparisons with simulation must catch."""
from gasketpad import clamp_sizing

GATE_LOAD = clamp_sizing.gate_load
COUPLING = clamp_sizing.coupling


def swapped_gate_load(width_um, length_nm=clamp_sizing.FINGER_L_NM):
    """The gate load with its drain and source sides swapped."""
    load = GATE_LOAD(width_um, length_nm)
    return clamp_sizing.GateLoad(load.source_pf, load.drain_pf)


def halved_ctimer_coupling(ctimer_pf, width_um, length_nm=clamp_sizing.FINGER_L_NM):
    """The coupling with half of Ctimer."""
    return COUPLING(ctimer_pf / 2, width_um, length_nm)
