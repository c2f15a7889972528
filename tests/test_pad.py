import pytest

from gasketpad import benches, clamp_sizing, ngspice, pad_cap, pad_sizing, probes
from gasketpad.cells import ain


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


def test_first_floorplan_sizes_are_the_drawn_ones(pad):
    assert (pad.dp_strips, pad.dp_width_nm, pad.dn_strips, pad.dn_width_nm) == (8, 1270, 6, 590)


def test_primaries_short_of_the_hbm_edge_fail():
    with pytest.raises(clamp_sizing.SizingError, match="tap-facing edge"):
        pad_sizing.pad({"dp_strips": 2, "dp_columns": 4, "dn_strips": 6, "dn_columns": 2})


def test_riso_zap_current_is_within_its_rating(pad):
    assert pad.riso_peak_a <= pad_sizing.RISO_RATING_A_PER_UM * pad_sizing.RISO_WIDTH_NM / 1000


@pytest.fixture(scope="module")
def bandwidth():
    pad_cell = ain.pad_cell()
    return pad_cap.bandwidth_mhz(pad_cap.drawn_parts(pad_cell), pad_cap.drawn_junctions(pad_cell))


def test_bandwidth_meets_the_limit_at_every_resistor_corner(bandwidth):
    assert min(bandwidth.values()) >= pad_sizing.BANDWIDTH_LIMIT_MHZ
    assert bandwidth["high"] < bandwidth["low"]


def test_bandwidth_matches_the_hand_figure(pad, bandwidth):
    figures = probes.pad_bench("bw", process="tt", temp_c=27.0, vdd=1.8, res=None, cap=None)
    hand = bandwidth["nom"]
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
