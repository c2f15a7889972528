import dataclasses
import math

import pytest

from gasketpad import benches, clamp_sizing, ngspice, pad_sizing, probes


@pytest.fixture(scope="module")
def pad():
    return pad_sizing.pad()


def test_junction_hand_check():
    # 100 um2 of p+ in n-well at 0 V and 85 C: cj 0.7871 fF/um2 at ss raised
    # by cta 0.0012407 over 55 K is 0.8408 fF/um2, so 84.08 fF with no edge
    assert pad_sizing.junction_ff("p", 100.0, 0.0, 0.0) == pytest.approx(84.08, rel=1e-3)
    # the same with 1.62 V reverse: pb 0.6587 - 0.0020386 x 55 = 0.5466 V, and
    # (1 + 1.62 / 0.5466) ** 0.34629 = 1.6100
    assert pad_sizing.junction_ff("p", 100.0, 0.0, 1.62) == pytest.approx(84.08 / 1.6100, rel=1e-3)


def test_primaries_carry_the_hbm_peak_on_their_tap_facing_edge(pad):
    edge = clamp_sizing.HBM_PEAK_A / pad_sizing.DIODE_EDGE_A_PER_UM
    assert pad.dp.tap_facing_edge_um >= edge
    assert pad.dn.tap_facing_edge_um >= edge


def test_pad_capacitance_is_within_the_limit_with_its_margin(pad):
    assert pad.worst_cap_ff * pad_sizing.PAD_CAP_MARGIN <= pad_sizing.PAD_CAP_LIMIT_FF


@pytest.mark.parametrize("caps", [{"vss": 1.0, "vdd": 2.0}, {"vdd": 2.0, "vss": 1.0}])
def test_worst_capacitance_in_either_order(pad, caps):
    assert dataclasses.replace(pad, cap_ff=caps).worst_cap_ff == 2.0


def test_limit_just_under_the_pick_takes_a_smaller_pad(pad, monkeypatch):
    monkeypatch.setattr(pad_sizing, "PAD_CAP_LIMIT_FF", pad.worst_cap_ff * pad_sizing.PAD_CAP_MARGIN - 0.01)
    smaller = pad_sizing.pad()
    assert smaller.worst_cap_ff < pad.worst_cap_ff
    assert max(pad_sizing.pad_side_ohms(smaller.dp, smaller.dn)) >= max(pad_sizing.pad_side_ohms(pad.dp, pad.dn))


def test_limit_at_the_pick_keeps_it(pad, monkeypatch):
    monkeypatch.setattr(pad_sizing, "PAD_CAP_LIMIT_FF", pad.worst_cap_ff * pad_sizing.PAD_CAP_MARGIN)
    assert pad_sizing.pad() == pad


def test_no_primaries_inside_a_tiny_limit_fails(monkeypatch):
    monkeypatch.setattr(pad_sizing, "PAD_CAP_LIMIT_FF", 100.0)
    with pytest.raises(clamp_sizing.SizingError, match="PAD capacitance"):
        pad_sizing.pad()


def test_nan_pad_capacitance_fails(monkeypatch):
    monkeypatch.setattr(pad_sizing, "junction_ff", lambda *values, **options: math.nan)
    with pytest.raises(clamp_sizing.SizingError, match="PAD capacitance"):
        pad_sizing.pad()


def test_riso_zap_current_is_within_its_rating(pad):
    assert pad.riso_peak_a <= pad_sizing.RISO_RATING_A_PER_UM * pad_sizing.RISO_WIDTH_NM / 1000


def test_bandwidth_meets_the_limit_at_every_resistor_corner(pad):
    assert min(pad.bandwidth_mhz.values()) >= pad_sizing.BANDWIDTH_LIMIT_MHZ
    assert pad.bandwidth_mhz["high"] < pad.bandwidth_mhz["low"]


def test_pad_capacitance_matches_the_hand_budget(pad):
    figures = probes.pad_bench("padcap")
    probes.agree(pad.worst_cap_ff, figures["pad_cap_ff"])


def test_bandwidth_matches_the_hand_figure(pad):
    figures = probes.pad_bench("bw", process="tt", temp_c=27.0, vdd=1.8, res=None, cap=None)
    hand = pad.bandwidth_mhz["nom"]
    assert hand == pytest.approx(
        1 / (2 * 3.141592653589793 * (50 + pad.riso_ohms["nom"]) * 1.0e-12) / 1e6, rel=0.1)
    probes.agree(hand, figures["bw_mhz"])


def test_bandwidth_with_riso_left_out_is_caught(pad):
    figures = probes.pad_bench("bw", process="tt", temp_c=27.0, vdd=1.8, res=None, cap=None)
    with pytest.raises(probes.SimulationError):
        probes.agree(pad_sizing.bandwidth_mhz(0.0, 0.0), figures["bw_mhz"])


# the bench's figure against a whole sweep at 100 points a decade on the same deck
WHOLE_SWEEP = """.control
set num_threads=1
echo "simulator mode ngbehavior $ngbehavior"
ac dec 100 1meg 10g
let gain_db = vdb(core)
meas ac reference find gain_db at=1meg
let corner_db = reference - 3
meas ac corner_hz when gain_db=$&corner_db fall=1
let bw_mhz = corner_hz / 1e6
print bw_mhz
.endc
.end
"""


@pytest.mark.parametrize("process, temp_c, vdd, res, cap", [("tt", 27.0, 1.8, None, None),
                                                             ("ss", 85.0, 1.62, "high", "high")])
def test_bandwidth_is_that_of_a_whole_sweep(monkeypatch, process, temp_c, vdd, res, cap):
    whole = []
    run_deck = benches.run_deck

    def with_whole_sweep(text, folder, *figures):
        deck = text[:text.index(".control")] + WHOLE_SWEEP
        whole.append(ngspice.run(deck, "bw_mhz", folder=folder, name="whole"))
        return run_deck(text, folder, *figures)

    monkeypatch.setattr(benches, "run_deck", with_whole_sweep)
    figure = probes.pad_bench("bw", process=process, temp_c=temp_c, vdd=vdd, res=res,
                              cap=cap)["bw_mhz"]
    assert len(whole) == 1
    assert figure == pytest.approx(whole[0], rel=1e-6)
