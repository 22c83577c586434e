import copy

import pytest

from sizing import bias, rth
from sizing.chain_runs import corners
from sizing.rth import RthError


@pytest.fixture(scope="module")
def data():
    return rth.read_json(rth.JSON_PATH)


@pytest.fixture(scope="module")
def corner_set():
    return corners()


@pytest.fixture(scope="module")
def inputs():
    return rth.read_inputs()


@pytest.fixture(scope="module")
def tt_small_signal(tmp_path_factory, corner_set, inputs):
    return rth.small_signal(corner_set["tt"], tmp_path_factory.mktemp("rth_tt"), inputs)


# Time constant

def test_hand_time_constant():
    # Weak inversion, n = 1.25 at 27 C: 2 x 1.25 x 25.86 mV x 1 pF / 5 nA
    assert rth.hand_tau_s(1e-12, 5e-9, 1 / (1.25 * 0.025864)) == pytest.approx(12.93e-6, rel=1e-3)


@pytest.mark.parametrize("farad, current, gm_over_id", [(1e-12, 0.0, 25), (0.0, 5e-9, 25), (1e-12, -1e-9, 25),
                                                        (1e-12, 5e-9, 0.0)])
def test_hand_time_constant_refuses_nothing(farad, current, gm_over_id):
    with pytest.raises(RthError):
        rth.hand_tau_s(farad, current, gm_over_id)


def test_tt_run_against_hand_time_constant(tt_small_signal, corner_set):
    figures = tt_small_signal
    tau = figures["cth_f"] / figures["gm_s"]
    hand = rth.hand_tau_s(figures["cth_f"], figures["itail_a"], rth.table_gm_over_id("sg13_lv_pmos", rth.PAIR, "tt",
                                                                                  figures["itail_a"]))
    rth.check_hand("tt", "time constant", tau, hand)
    with pytest.raises(RthError):
        rth.check_hand("tt", "time constant", tau, 2.1 * hand)
    with pytest.raises(RthError):
        rth.check_hand("tt", "time constant", 2.1 * tau, hand)


def test_tt_run_against_hand_tail_and_cth(tt_small_signal, inputs):
    figures = tt_small_signal
    unit = inputs["corners"]["tt"]["core_a"] / bias.MIRROR_UNITS_CORE
    assert 0.7 <= figures["itail_a"] / rth.hand_tail_a(unit) <= 1.4
    # The supply current is the tail, and the AC value of Cth its units' tt value
    assert figures["supply_a"] == pytest.approx(figures["itail_a"], rel=0.1)
    cth = rth.CTH_COUNT * inputs["units"][rth.CTH_UNIT]["c_tt_f"]
    assert figures["cth_f"] == pytest.approx(cth, rel=0.05)


def test_tt_bb2_load_against_input_gate(tt_small_signal):
    # The AC load is the input gate's capacitance less what the moving tail bootstraps away, so it lies
    # between half and all of the op's cgg; twice or half the measured load falls outside
    load, cgg = tt_small_signal["bb2_load_f"], tt_small_signal["input_cgg_f"]
    assert 0.5 <= load / cgg <= 1.05
    assert not 0.5 <= 2 * load / cgg <= 1.05
    assert not 0.5 <= load / (2 * cgg) <= 1.05


@pytest.mark.parametrize("tau", [9.9e-6, 40.1e-6])
def test_time_constant_just_outside_refused(tau):
    with pytest.raises(RthError):
        rth.check_tau("tt", tau)


@pytest.mark.parametrize("tau", [10e-6, 40e-6])
def test_time_constant_at_limits_passes(tau):
    rth.check_tau("tt", tau)


# Averaging and the offset

def square(low, high, period, cycles, points=40):
    times, values = [], []
    for cycle in range(cycles):
        for index in range(points):
            phase = index / points
            times.append((cycle + phase) * period)
            values.append(high if phase < 0.5 else low)
    times.append(cycles * period)
    values.append(high)
    return times, values


def test_window_mean_of_a_square_wave():
    times, values = square(0.30, 0.40, 4e-6, 10, points=400)
    # Sampled steps are linear over one sample, which moves the mean by a fraction of a sample
    assert rth.window_mean(times, values, 0.0, 40e-6) == pytest.approx(0.35, abs=1e-4)
    assert rth.window_mean([0.0, 1.0, 2.0], [0.0, 2.0, 2.0], 0.0, 2.0) == pytest.approx(1.5)
    assert rth.window_mean([0.0, 1.0], [1.0, 3.0], 0.25, 0.75) == pytest.approx(2.0)


@pytest.mark.parametrize("times, values, start, stop", [
    ([0.0, 1.0], [1.0, 1.0], 0.0, 2.0),
    ([0.5, 1.0], [1.0, 1.0], 0.0, 1.0),
    ([0.0, 1.0], [1.0], 0.0, 1.0),
    ([0.0], [1.0], 0.0, 0.0),
    ([0.0, 1.0], [1.0, 1.0], 0.5, 0.5),
])
def test_window_mean_refuses_short_or_garbled(times, values, start, stop):
    with pytest.raises(RthError):
        rth.window_mean(times, values, start, stop)


def test_offset_of_a_known_mean():
    frame = rth.frame_s()
    times = [index * frame / 100 for index in range(301)]
    values = [0.400 + (0.002 if index >= 200 else 0.0) for index in range(301)]
    figures = rth.offset_figures(times, values, 0.400, 0.064, 3)
    assert figures["offset_mv"] == pytest.approx(2.0, abs=0.02)
    assert figures["offset_pct"] == pytest.approx(100 * 2.0 / 64, rel=0.01)
    assert figures["drift_mv"] == pytest.approx(2.0, abs=0.02)


def test_offset_just_over_limit_refused():
    rth.check_offset("tt", "a64", 5.0)
    with pytest.raises(RthError):
        rth.check_offset("tt", "a64", 5.01)
    with pytest.raises(RthError):
        rth.check_offset("tt", "a64", float("nan"))


def test_systematic_offset_limit():
    rth.check_systematic("tt", 0.79e-3)
    rth.check_systematic("tt", -0.79e-3)
    with pytest.raises(RthError):
        rth.check_systematic("tt", 0.81e-3)
    with pytest.raises(RthError):
        rth.check_systematic("tt", -0.81e-3)


@pytest.mark.parametrize("first, second", [(1.5, 4.5), (4.5, 1.5)])
def test_worst_picks_the_larger_in_either_order(first, second):
    cases = {"a16": {"offset_pct": first}, "a64": {"offset_pct": second}}
    name, pct = rth.worst(cases)
    assert pct == 4.5
    assert cases[name]["offset_pct"] == 4.5


def test_worst_of_nothing_fails():
    with pytest.raises(RthError):
        rth.worst({})


# Stimulus

def test_manchester_chips():
    assert rth.manchester("10") == [1, 0, 0, 1]
    chips = rth.frame_chips()
    assert len(chips) == 2 * (16 + 8 + 32)
    # Every bit is balanced, and the frame holds single and double chips
    assert sum(chips) * 2 == len(chips)
    runs = "".join(map(str, chips)).replace("01", "0 1").replace("10", "1 0").split()
    assert {len(run) for run in runs} == {1, 2}


@pytest.mark.parametrize("bits", ["", "10x1", "2"])
def test_manchester_refuses_garbled_bits(bits):
    with pytest.raises(RthError):
        rth.manchester(bits)


def test_enough_frames_for_six_time_constants():
    frames = rth.frame_count()
    assert (frames - rth.MEASURED_FRAMES) * rth.frame_s() >= 6 * rth.TAU_WINDOW_S[1]


def test_pwl_edges_and_mean():
    chips = rth.frame_chips()
    points = rth.pwl_points(chips, 0.3, 0.4, 0.5e-6)
    times = [time for time, _ in points] + [len(chips) * rth.CHIP_S]
    values = [value for _, value in points] + [points[-1][1]]
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))
    # A frame of balanced chips with equal edges averages to the midpoint, shifted by no more than one edge
    assert rth.window_mean(times, values, 0.0, times[-1]) == pytest.approx(0.35, abs=0.1 * 0.5e-6 / rth.CHIP_S)
    with pytest.raises(RthError):
        rth.pwl_points(chips, 0.3, 0.4, rth.CHIP_S)


def test_edge_of_a_single_pole():
    assert rth.edge_s(718516.0) == pytest.approx(487.3e-9, rel=1e-3)


# Run output

def test_read_waves(tmp_path):
    path = tmp_path / "vth.txt"
    path.write_text(" time v(va) v(vb)\n 0 0.1 0.2\n 1e-6 0.3 0.4\n")
    times, waves = rth.read_waves(path, ["va", "vb"])
    assert times == [0.0, 1e-6]
    assert waves == {"va": [0.1, 0.3], "vb": [0.2, 0.4]}


@pytest.mark.parametrize("text", [
    "",
    " time v(va)\n 0 0.1\n 1e-6 0.3\n",
    " time v(va) v(vb)\n 0 0.1 0.2\n",
    " time v(va) v(vb)\n 0 0.1 0.2\n 1e-6 0.3\n",
    " time v(va) v(vb)\n 0 0.1 0.2\n 1e-6 nope 0.4\n",
    " time v(va) v(vb)\n 1e-6 0.1 0.2\n 1e-6 0.3 0.4\n",
])
def test_read_waves_refuses_garbled(tmp_path, text):
    path = tmp_path / "vth.txt"
    path.write_text(text)
    with pytest.raises(RthError):
        rth.read_waves(path, ["va", "vb"])


def test_read_waves_refuses_missing(tmp_path):
    with pytest.raises(RthError):
        rth.read_waves(tmp_path / "absent.txt", ["va"])


def stub_deck(lines):
    def make(corner, inputs, transient=True):
        return "\n".join(["Stub of the Rth deck", "V1 a 0 1", "R1 a 0 1k", ".control", "op", *lines, ".endc",
                          ".end", ""])
    return make


def test_run_without_waveform_fails(tmp_path, monkeypatch, corner_set, inputs):
    monkeypatch.setattr(rth, "deck", stub_deck([f'echo "{name} = 1"' for name in rth.FIGURES]))
    with pytest.raises(RthError, match="vth.txt"):
        rth.simulate(corner_set, tmp_path, inputs, names=("tt",))


@pytest.mark.parametrize("lines", [
    [f'echo "{name} = 1"' for name in rth.FIGURES[1:]],
    [f'echo "{name} = 1"' for name in rth.FIGURES[1:]] + [f'echo "{rth.FIGURES[0]} = nope"'],
    [f'echo "{name} = 1"' for name in rth.FIGURES] + [f'echo "{rth.FIGURES[0]} = 2"'],
])
def test_missing_or_garbled_figures_fail(tmp_path, monkeypatch, corner_set, inputs, lines):
    monkeypatch.setattr(rth, "deck", stub_deck(lines))
    with pytest.raises(RthError):
        rth.simulate(corner_set, tmp_path, inputs, names=("tt",))


def test_garbled_inputs_fail(tmp_path):
    bad = tmp_path / "bad.json"
    bad.write_text("{")
    with pytest.raises(RthError):
        rth.read_inputs(chain_path=bad)
    with pytest.raises(RthError):
        rth.read_json(tmp_path / "absent.json")


# Mismatch

def test_pelgrom_against_hand():
    parameters = {"pmos": {"delvto": 2.2e-3, "factuo": 0.0}, "nmos": {"delvto": 0.0, "factuo": 0.0}}
    area = rth.PAIR["w_um"] * rth.PAIR["l_um"] * rth.PAIR["series"]
    # Threshold mismatch of the pair alone is sqrt(2) A_VT / sqrt(WL) at the input
    assert rth.pelgrom_sigma_v(20.0, 25.0, parameters) == pytest.approx(2 ** 0.5 * 2.2e-3 / area ** 0.5)


def test_sigma_needs_two_samples():
    assert rth.sigma([1.0, 3.0]) == pytest.approx(2 ** 0.5)
    with pytest.raises(RthError):
        rth.sigma([1.0])


# Committed results

def test_committed_results(data):
    assert list(data)[0] == "command"
    assert data["command"].startswith(rth.COMMAND)
    for name in rth.CORNER_NAMES:
        figures = data["corners"][name]
        assert set(figures["cases"]) == set(rth.CASES)
        assert figures["vth_offset_pct"] == max(case["offset_pct"] for case in figures["cases"].values())
        assert 0.7 <= figures["tau_us"] / figures["hand_tau_us"] <= 1.4


def test_committed_results_meet_limits(data):
    misses = []
    for name in rth.CORNER_NAMES:
        figures = data["corners"][name]
        for check in (lambda: rth.check_tau(name, figures["tau_us"] * 1e-6),
                      lambda: rth.check_systematic(name, figures["systematic_mv"] * 1e-3),
                      *[lambda case=case: rth.check_offset(name, case, figures["cases"][case]["offset_pct"])
                        for case in figures["cases"]]):
            try:
                check()
            except RthError as error:
                misses.append(str(error))
    assert set(misses) <= set(data["misses"])
    assert not data["misses"], data["misses"]


def test_worst_recomputed_from_a_changed_case(data):
    changed = copy.deepcopy(data["corners"]["tt"]["cases"])
    changed["a16"]["offset_pct"] = 99.0
    assert rth.worst(changed) == ("a16", 99.0)


def test_table_names_the_run(data):
    text = rth.table(data, "sizing/data/rth.json")
    assert text.startswith(".. Generated by python3 -m sizing.rth")
    assert data["command"].split("--run ")[-1] in text
