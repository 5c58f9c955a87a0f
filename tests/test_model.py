import pathlib
import shutil

import numpy as np
import pytest

from lattice import image, model, model_pixel, schedule
from lattice.conv import MeasureError

LAP = schedule.KERNELS["lap"]
VEDGE = schedule.KERNELS["vedge"]

IDEAL = {
    "g1_p": 1.0, "g1_n": 1.0, "g2_p": 0.0, "g2_n": 0.0,
    "own_rate_p": 0.0, "own_rate_n": 0.0, "visit_p": 0.0, "visit_n": 0.0,
    "change_p": 0.0, "change_n": 0.0, "leak": 0.0, "lag_fall": 0.0, "lag_rise": 0.0, "drift": 0.0,
    "drift_row": 0.0,
    "readout_gain": 2.0, "readout_memory": 0.0, "out_offset": 0.0, "out_swing": 10.0,
    "out_noise": 0.0,
}

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="no iverilog")


# IMAGE AND REFERENCE
def test_correlation_of_one_lit_pixel():
    light = np.zeros((5, 5))
    light[2, 2] = schedule.I_FULL
    out = image.correlate(LAP, light)
    assert out[2, 2] == pytest.approx(1.0)
    assert out[1, 1] == pytest.approx(-1 / 8)
    assert out[0, 0] == 0.0


def test_vertical_edge_sign():
    # light on the right: the kernel's positive column sees it
    light = np.zeros((3, 3))
    light[:, 2] = schedule.I_FULL
    assert image.correlate(VEDGE, light)[1, 1] == pytest.approx(1.0)
    assert image.correlate(VEDGE, np.fliplr(light))[1, 1] == pytest.approx(-1.0)


def test_reference_is_sixteen_bits():
    light = image.generate()
    exact = image.correlate(LAP, light)
    ref = image.reference(LAP, light)
    assert np.abs(ref - exact).max() <= 0.5 / 32767 + 1e-12
    assert np.abs(image.reference(LAP, light, bits=8) - exact).max() > 1e-3


def test_generated_image():
    light = image.generate()
    assert light.shape == (64, 64)
    assert light.min() == 0.0 and light.max() == pytest.approx(schedule.I_FULL)
    assert (light == 0).sum() > 300
    assert np.array_equal(light, image.generate())


def test_bad_kernel_fails():
    with pytest.raises(schedule.ScheduleError):
        image.correlate([[9, 0, 0], [0, 0, 0], [0, 0, 0]], np.zeros((3, 3)))


# PIXEL BENCH PARAMETERS
def pixel_values(g1=0.2, g2=-0.002, rate=6e-4, visit=1e-4, change=-1e-5, leak=3e-5, cross=7e-3):
    """Follower levels of the pixel bench for known parameters, the same on both sides."""
    reads = {}
    for name, light, slots in model_pixel.FRAMES:
        swing = [0.0, 0.0]
        if slots:
            own = 0 if slots[0][1] == "P" else 1
            count = len(slots)
            lines = len(set(slots))
            dark = visit + count * rate + (lines - 1) * change
            u = light / schedule.I_FULL
            swing[own] = g1 * dark + g1 * u + g2 * u * u
            swing[1 - own] = g1 * (9 * count * leak + cross * u)
        reads[name] = swing
    values = {}
    for index, (name, _, _) in enumerate(model_pixel.FRAMES):
        p, n = reads[name]
        values[f"p_rst_f{index + 1}"] = 0.93
        values[f"n_rst_f{index + 1}"] = 0.92
        values[f"p_sig_f{index + 1}"] = 0.93 - p - 0.0017
        values[f"n_sig_f{index + 1}"] = 0.92 - n - 0.0016
    return values


def test_pixel_parameters_known_answer():
    got = model_pixel.parameters(pixel_values())
    assert got["g1_p"] == pytest.approx(0.2, rel=1e-9)
    assert got["g2_n"] == pytest.approx(-0.002, rel=1e-6)
    assert got["own_rate_p"] == pytest.approx(6e-4, rel=1e-6)
    assert got["visit_n"] == pytest.approx(1e-4, rel=1e-6)
    assert got["change_p"] == pytest.approx(-1e-5, rel=1e-6)
    assert got["leak"] == pytest.approx(3e-5, rel=1e-6)
    assert got["cross_lit"] == pytest.approx(7e-3, rel=1e-6)


def test_pixel_parameters_signs():
    got = model_pixel.parameters(pixel_values(visit=-1e-4, cross=-7e-3, leak=-3e-5))
    assert got["visit_p"] == pytest.approx(-1e-4, rel=1e-6)
    assert got["cross_lit"] == pytest.approx(-7e-3, rel=1e-6)
    assert got["leak"] == pytest.approx(-3e-5, rel=1e-6)


def test_pixel_parameters_dark_bench_fails():
    values = pixel_values()
    for index, (name, _, _) in enumerate(model_pixel.FRAMES):
        if name.startswith("full"):
            for side in "pn":
                values[f"{side}_sig_f{index + 1}"] = values[f"{side}_rst_f{index + 1}"] - 0.0017
    with pytest.raises(MeasureError):
        model_pixel.parameters(values)


def test_pixel_parameters_missing_read_fails():
    values = pixel_values()
    del values["n_sig_f12"]
    with pytest.raises(MeasureError):
        model_pixel.parameters(values)


def test_pixel_stimulus_reads_every_frame():
    text = model_pixel.stimulus()
    assert text.count(".meas tran") == 4 * len(model_pixel.FRAMES)
    assert "ipd PD 0 pwl(" in text


# READOUT AND LAG PARAMETERS
def test_readout_parameters_known_answer():
    got = model.readout_parameters({"vout_alone_v": 0.39, "vout_prev_v": -0.4, "vout_diff_v": 0.3896})
    assert got["readout_gain"] == pytest.approx(1.95)
    assert got["readout_memory"] == pytest.approx(0.001)


def test_readout_parameters_wrong_sign_fails():
    with pytest.raises(MeasureError):
        model.readout_parameters({"vout_alone_v": -0.39, "vout_prev_v": -0.4, "vout_diff_v": 0.39})
    with pytest.raises(MeasureError):
        model.readout_parameters({"vout_alone_v": 0.39, "vout_diff_v": 0.39})


def test_lag_signs():
    got = model.lag_parameters({"lag_fall_pct": 0.3, "lag_rise_pct": -0.2})
    assert got == {"lag_fall": pytest.approx(0.003), "lag_rise": pytest.approx(0.002)}


# AGREEMENT
def test_agreement_known_answer_both_orders():
    chain = [0.4 * schedule.ideal_output(LAP, light) for _, light in schedule.frames(LAP)]
    model_out = list(chain)
    model_out[2] += 0.004           # 1% of the 0.4 V full scale on uniform_0
    model_out[5] -= 0.002
    diff, _, _ = model.agreement(model_out, chain, LAP)
    assert diff == pytest.approx(1.0)
    diff, _, _ = model.agreement(chain, model_out, LAP)
    assert diff == pytest.approx(1.0)


def test_agreement_normalises_gain():
    chain = [0.4 * schedule.ideal_output(LAP, light) for _, light in schedule.frames(LAP)]
    diff, _, _ = model.agreement([2 * x for x in chain], chain, LAP)
    assert diff == pytest.approx(0.0, abs=1e-12)


def test_agreement_short_list_fails():
    with pytest.raises(MeasureError):
        model.agreement([0.4, -0.4], [0.4] * 10, LAP)


# WHERE THE AGREEMENT'S PARAMETERS COME FROM
VDD = 1.8


def chain_values(code):
    """A chain run's log: ten Laplacian reads and the trim lines at its end."""
    values = {f"vout_f{i + 1}": 0.4 * schedule.ideal_output(LAP, light) + 1e-3
              for i, (_, light) in enumerate(schedule.frames(LAP))}
    values.update({f"trim{k}": VDD * ((code >> k) & 1) for k in range(5)})
    values.update({"vdrv": VDD, "idd_avg": -1e-3, "d_slot1": 0.6})
    return values


class Benches:
    """Stand-ins for the decks that measure_agree runs, keeping what each was handed."""

    def __init__(self, chain):
        self.chain = chain
        self.model_params = []

    def offset_at(self, code):
        return 1e-3 * (code - 15.5)

    def simulate(self, source, folder, name=None, params=None):
        stem = pathlib.Path(source).stem
        blocks = {
            "conv_lap": self.chain,
            "pixel": pixel_values(),
            "readout_settle": {"vout_alone_v": 0.39, "vout_prev_v": -0.4, "vout_diff_v": 0.3896},
            "wake": {"vout_first": 2.5e-3},
            "lag": {"lag_fall_pct": 0.3, "lag_rise_pct": -0.2},
            "noise": {"noise_out_mv": 0.2},
        }
        if stem == "offset":
            code = sum(int(params[f"code{k}"]) << k for k in range(5))
            values = {f"trim{k}": VDD * ((code >> k) & 1) for k in range(5)}
            values.update({"vdrv": VDD, "vout_offset": self.offset_at(code)})
            return values, folder
        return dict(blocks[stem]), folder

    def run(self, params, rows, cols, slots, frames, folder, seed):
        self.model_params.append(dict(params))
        return np.array([self.chain[f"vout_f{i + 1}"] for i in range(len(frames))])


def agree_with(monkeypatch, tmp_path, chain):
    benches = Benches(chain)
    monkeypatch.setattr(model.blocks, "simulate", benches.simulate)
    monkeypatch.setattr(model, "run", benches.run)
    figures = model.measure_agree(tmp_path)
    return benches, figures


def test_agreement_takes_no_figure_from_the_chain(monkeypatch, tmp_path):
    # every analog figure of the chain's run moves, its logic state does not:
    # no model parameter may move with it
    first, _ = agree_with(monkeypatch, tmp_path, chain_values(15))
    moved = {name: 1.03 * value + 1e-4 for name, value in chain_values(15).items()}
    second, _ = agree_with(monkeypatch, tmp_path, moved)
    assert first.model_params == second.model_params


def test_agreement_takes_the_offset_at_the_chain_code(monkeypatch, tmp_path):
    for code in (15, 16, 1, 30):
        benches, figures = agree_with(monkeypatch, tmp_path, chain_values(code))
        assert benches.model_params[0]["out_offset"] == pytest.approx(benches.offset_at(code))
        assert figures["param_offset_out_mv"] == pytest.approx(1e3 * benches.offset_at(code))


def test_agreement_offset_bench_at_another_code_fails(monkeypatch, tmp_path):
    class Stuck(Benches):
        def simulate(self, source, folder, name=None, params=None):
            values, folder = super().simulate(source, folder, name, params)
            if pathlib.Path(source).stem == "offset":
                values["trim0"] = VDD - values["trim0"]
            return values, folder
    benches = Stuck(chain_values(15))
    monkeypatch.setattr(model.blocks, "simulate", benches.simulate)
    monkeypatch.setattr(model, "run", benches.run)
    with pytest.raises(MeasureError):
        model.measure_agree(tmp_path)


def test_agreement_undecided_trim_line_fails(monkeypatch, tmp_path):
    chain = chain_values(15)
    chain["trim2"] = 0.5 * VDD
    with pytest.raises(MeasureError):
        agree_with(monkeypatch, tmp_path, chain)
    chain = chain_values(15)
    del chain["trim4"]
    with pytest.raises(MeasureError):
        agree_with(monkeypatch, tmp_path, chain)


# THE MODEL ITSELF
def laplacian_frames():
    return [(light, [(4, 0.0, 0)]) for _, light in schedule.frames(LAP)]


@needs_icarus
def test_ideal_model_gives_the_ideal_sum(tmp_path):
    out = model.run(IDEAL, 3, 3, schedule.slot_list(LAP), laplacian_frames(), tmp_path, 1)
    want = [2.0 * schedule.ideal_output(LAP, light) for _, light in schedule.frames(LAP)]
    assert out == pytest.approx(want, abs=1e-9)


@needs_icarus
def test_model_offset_gain_and_drift(tmp_path):
    params = dict(IDEAL, out_offset=0.003, g1_p=0.25, g1_n=0.25, drift=0.01)
    frames = [(schedule.frames(LAP)[0][1], [(4, 0.0, 0), (4, 12.285e-3, 0)])]
    out = model.run(params, 3, 3, schedule.slot_list(LAP), frames, tmp_path, 1)
    assert out[0] == pytest.approx(2 * 0.25 + 0.003)
    assert out[1] == pytest.approx(2 * 0.25 * 0.99 + 0.003)


@needs_icarus
def test_model_drift_by_read_position(tmp_path):
    # the hold's share grows with the hold, and each earlier read of the row
    # adds the row's share
    params = dict(IDEAL, drift=0.01, drift_row=0.001)
    reads = [(4, 12.285e-3, 0), (4, 12.285e-3 / 2, 0), (4, 12.285e-3, 63), (4, 0.0, 7)]
    out = model.run(params, 3, 3, schedule.slot_list(LAP), [(schedule.frames(LAP)[0][1], reads)], tmp_path, 1)
    assert out[0] == pytest.approx(2 * (1 - 0.01))
    assert out[1] == pytest.approx(2 * (1 - 0.005))
    assert out[2] == pytest.approx(2 * (1 - 0.01 - 0.063))
    assert out[3] == pytest.approx(2 * (1 - 0.007))


@needs_icarus
def test_model_leak_through_the_off_switch(tmp_path):
    # One pixel, eight slots onto its own CP: the off switch onto CN leaks
    # every slot, so CN gains eight leaks and the output falls by twice that.
    slots = [(4, 1)] * 8
    light = np.full((1, 1), schedule.I_FULL)
    out = model.run(dict(IDEAL, leak=0.001), 1, 1, slots, [(light, [(0, 0.0, 0)])], tmp_path, 1)
    assert out[0] == pytest.approx(2 * (1 - 0.008))
    out = model.run(dict(IDEAL, leak=-0.001), 1, 1, slots, [(light, [(0, 0.0, 0)])], tmp_path, 1)
    assert out[0] == pytest.approx(2 * (1 + 0.008))


@needs_icarus
def test_model_first_arrival_and_dark_charge(tmp_path):
    # P's own node D arrives once from the dump and sits eight slots
    params = dict(IDEAL, visit_p=0.01, own_rate_p=0.001)
    out = model.run(params, 1, 1, [(4, 1)] * 8, [(np.zeros((1, 1)), [(0, 0.0, 0)])], tmp_path, 1)
    assert out[0] == pytest.approx(2 * (0.01 + 0.008))


@needs_icarus
def test_model_lag_of_a_step_to_dark(tmp_path):
    params = dict(IDEAL, lag_fall=0.01)
    lit = schedule.frames(LAP)[0][1]
    frames = [(lit, []), (np.zeros((3, 3)), [(4, 0.0, 0)])]
    out = model.run(params, 3, 3, schedule.slot_list(LAP), frames, tmp_path, 1)
    assert out[0] == pytest.approx(2 * 0.01)


@needs_icarus
def test_model_missing_parameter_fails(tmp_path):
    params = dict(IDEAL)
    del params["leak"]
    with pytest.raises(MeasureError):
        model.run(params, 3, 3, schedule.slot_list(LAP), laplacian_frames(), tmp_path, 1)


def test_frames_of_the_wrong_size_fail():
    with pytest.raises(MeasureError):
        model.frames_text(3, 3, schedule.slot_list(LAP), [(np.zeros((4, 4)), [])])
