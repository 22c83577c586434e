import math
import re

import pytest

from sizing import detector
from sizing.detector import (AMPLITUDES, CHARGE, CORNERS, CSV_PATH, LOAD, SNR, DetectorError, cs_density, cs_kdet,
                             figures, follower_density, follower_kdet, parse, read_csv, run_deck, sensitivity,
                             thermal_voltage)

FOLLOWER_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vout_v = 0.512626
vgate_v = 0.7
id_a = 3E-07
gm_s = 9.5361E-06
gmb_s = 9.16001E-07
gds_s = 2.80017E-07
gds_load_s = 1.33544E-07
load_current_a = 3E-07
gain_peak           =  -1.133704e+00 at=  1.000000e+01
gain_db = -1.1337
f_high_hz = 1.70543E+06
noise_v = 2.74953E-05
density_v_rthz = 3.98914E-08
density_hz = 100000
step_uv = 672.974
step_uv = 168.999
"""
CS_LOG = (FOLLOWER_LOG.replace("step_uv = 672.974", "step_uv = -10788.9").replace("step_uv = 168.999", "step_uv = -2699.93")
          + "f_low_hz = 979.083\n")


def band_integral(servo, pole, low, high):
    """Integral of |HP(servo) LP(pole)|^2 from low to high, first-order sections, servo 0 for none."""
    def primitive(frequency):
        upper = pole * math.atan(frequency / pole)
        lower = servo * math.atan(frequency / servo) if servo else 0
        return (upper - lower) * pole ** 2 / (pole ** 2 - servo ** 2)
    return primitive(high) - primitive(low)


@pytest.fixture(scope="module")
def rows():
    return read_csv()


# Log parsing
def test_logs_read():
    follower = parse(FOLLOWER_LOG, "follower")
    assert follower["step_uv"] == (672.974, 168.999)
    assert follower["gm_s"] == 9.5361e-6
    cs = parse(CS_LOG, "cs")
    assert cs["f_low_hz"] == 979.083 and cs["step_uv"] == (-10788.9, -2699.93)


@pytest.mark.parametrize("log", [
    "",
    FOLLOWER_LOG.replace("step_uv = 168.999\n", ""),
    FOLLOWER_LOG + "step_uv = 170\n",
    FOLLOWER_LOG.replace("noise_v = 2.74953E-05", "noise_v = "),
    FOLLOWER_LOG.replace("noise_v = 2.74953E-05", "noise_v = nan"),
    FOLLOWER_LOG.replace("gm_s = 9.5361E-06", "gm_s = $&@n.xdet.nsg13_lv_nmos[gm]"),
    FOLLOWER_LOG.replace("density_hz = 100000", "density_hz = 125893"),
    FOLLOWER_LOG.replace("step_uv = 672.974", "step_uv = -672.974"),
])
def test_garbled_follower_log_refused(log):
    with pytest.raises(DetectorError):
        parse(log, "follower")


@pytest.mark.parametrize("log", [
    FOLLOWER_LOG.replace("step_uv = 672.974", "step_uv = -10788.9") + "f_low_hz = 979.083\n",
    CS_LOG.replace("f_low_hz = 979.083\n", ""),
])
def test_cs_log_moving_up_or_without_servo_refused(log):
    with pytest.raises(DetectorError):
        parse(log, "cs")


def test_failed_run_refused(tmp_path):
    deck = "broken deck\nV1 a 0 1\nXbad a 0 no_such_model\n.control\nop\necho \"vout_v = 1\"\n.endc\n.end\n"
    with pytest.raises(DetectorError):
        run_deck(deck, tmp_path / "broken")


def test_more_parallel_runs_than_the_machine_allows_refused(tmp_path):
    with pytest.raises(DetectorError):
        detector.study(tmp_path, jobs=3)


# Square law
def square_law_values(ratio):
    values = parse(FOLLOWER_LOG, "follower")
    values["step_uv"] = (672.974, 672.974 / 4 * ratio)
    return values


@pytest.mark.parametrize("ratio", [1.029, 1 / 1.029])
def test_square_law_inside_tolerance_kept(ratio):
    row = figures("follower", "tt", square_law_values(ratio), square_law_values(1), "case")
    assert row["square_law_pct"] == pytest.approx(abs(ratio - 1) * 100)


@pytest.mark.parametrize("ratio", [1.031, 1 / 1.032])
def test_square_law_just_past_tolerance_refused(ratio):
    with pytest.raises(DetectorError, match="square law"):
        figures("follower", "tt", square_law_values(ratio), square_law_values(1), "case")


# Hand calculations against the committed study
def test_thermal_voltage():
    assert thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)


def test_hand_formulas_at_round_numbers():
    assert follower_kdet(1, 0.025) == pytest.approx(10)
    assert cs_kdet(1e-6, 1, 0.025, 1e6, 1e-12, time=math.inf) == pytest.approx(400)
    assert follower_density(1e-6, 1e-5, 1e-12, frequency=0) == pytest.approx(math.sqrt(4 * CHARGE * 1e-6) / 1e-5)
    assert sensitivity(1e-6, 4 * SNR) == pytest.approx(1e-3 / 2)


@pytest.mark.parametrize("corner", CORNERS)
def test_follower_kdet_near_hand(rows, corner):
    row = rows["follower", corner]
    hand = follower_kdet(row["n"], thermal_voltage(CORNERS[corner][1]))
    assert row["kdet"] == pytest.approx(hand, rel=0.05)


@pytest.mark.parametrize("corner", CORNERS)
def test_cs_kdet_near_hand(rows, corner):
    row = rows["cs", corner]
    rout = 1 / (row["gout_us"] * 1e-6)
    hand = cs_kdet(row["id_na"] * 1e-9, row["n"], thermal_voltage(CORNERS[corner][1]), rout, LOAD)
    assert row["kdet"] == pytest.approx(hand, rel=0.05)


@pytest.mark.parametrize("corner", CORNERS)
def test_poles_near_hand(rows, corner):
    follower, cs = rows["follower", corner], rows["cs", corner]
    assert follower["f_high_khz"] * 1e3 == pytest.approx(follower["gout_us"] * 1e-6 / (2 * math.pi * LOAD), rel=0.05)
    assert cs["f_high_khz"] * 1e3 == pytest.approx(cs["gout_us"] * 1e-6 / (2 * math.pi * LOAD), rel=0.05)


@pytest.mark.parametrize("corner", CORNERS)
def test_noise_density_near_shot_noise(rows, corner):
    follower, cs = rows["follower", corner], rows["cs", corner]
    hand = follower_density(follower["id_na"] * 1e-9, follower["gout_us"] * 1e-6, LOAD)
    assert follower["density_nv"] * 1e-9 == pytest.approx(hand, rel=0.1)
    hand = cs_density(cs["id_na"] * 1e-9, 1 / (cs["gout_us"] * 1e-6), LOAD)
    assert cs["density_nv"] * 1e-9 == pytest.approx(hand, rel=0.1)


@pytest.mark.parametrize("corner", CORNERS)
def test_band_noise_near_shot_noise(rows, corner):
    follower, cs = rows["follower", corner], rows["cs", corner]
    gout = follower["gout_us"] * 1e-6
    white = 4 * CHARGE * follower["id_na"] * 1e-9 / gout ** 2
    hand = math.sqrt(white * band_integral(0, gout / (2 * math.pi * LOAD), 10, 500e3))
    assert follower["noise_uv"] * 1e-6 == pytest.approx(hand, rel=0.1)

    # The CS band holds the detector's flicker noise below 10 kHz on top of the shot noise
    gout = cs["gout_us"] * 1e-6
    white = 4 * CHARGE * cs["id_na"] * 1e-9 / gout ** 2
    hand = math.sqrt(white * band_integral(cs["servo_hz"], gout / (2 * math.pi * LOAD), 10, 500e3))
    assert 1.0 <= cs["noise_uv"] * 1e-6 / hand <= 1.6


@pytest.mark.parametrize("key", [(d, c) for d in detector.DETECTORS for c in CORNERS])
def test_sensitivity_from_noise_and_kdet(rows, key):
    row = rows[key]
    assert row["sens_mv"] == pytest.approx(math.sqrt(SNR * row["noise_uv"] * 1e-6 / row["kdet"]) * 1e3, rel=1e-3)
    assert row["snr"] == pytest.approx(row["kdet"] * AMPLITUDES[0] ** 2 / (row["noise_uv"] * 1e-6), rel=1e-3)
    assert row["square_law_pct"] <= detector.SQUARE_LAW_PCT


def test_follower_reproduces_the_plan(rows):
    plan = {"tt": 6.7, "ss_cold": 8.6, "ff_hot": 5.7}
    for corner, kdet in plan.items():
        assert rows["follower", corner]["kdet"] == pytest.approx(kdet, rel=0.03)


# The CSV
def test_csv_reads_with_every_row(rows):
    assert len(rows) == 6
    assert rows["follower", "tt"]["servo_hz"] is None
    assert rows["cs", "tt"]["servo_hz"] > 0


def edited(tmp_path, old, new, count=1):
    text = CSV_PATH.read_text()
    assert old in text
    path = tmp_path / "detector.csv"
    path.write_text(text.replace(old, new, count))
    return path


def test_missing_csv_refused(tmp_path):
    with pytest.raises(DetectorError, match="missing"):
        read_csv(tmp_path / "detector.csv")


@pytest.mark.parametrize("old, new", [
    ("# Written by python3 -m sizing.detector", "# Written by hand"),
    ("detector,corner,run,", "detector,corner,"),
    ("cs,ff_hot,", "cs,ff_cold,"),
    ("cs,ff_hot,", "cs,tt,"),
    (",300,", ",3OO,"),
    (",300,", ",nan,"),
    (",300,", ",,"),
    (",300,", ","),
])
def test_garbled_csv_refused(tmp_path, old, new):
    with pytest.raises(DetectorError):
        read_csv(edited(tmp_path, old, new))


def test_truncated_csv_refused(tmp_path):
    path = tmp_path / "detector.csv"
    path.write_text("\n".join(CSV_PATH.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(DetectorError, match="no rows"):
        read_csv(path)


def test_empty_servo_corner_refused_for_the_cs(tmp_path):
    text = CSV_PATH.read_text().splitlines()
    line = next(index for index, line in enumerate(text) if line.startswith("cs,tt,"))
    fields = text[line].split(",")
    fields[detector.COLUMNS.index("servo_hz")] = ""
    text[line] = ",".join(fields)
    path = tmp_path / "detector.csv"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(DetectorError, match="servo_hz"):
        read_csv(path)


def test_table_matches_csv():
    assert detector.TABLE_PATH.read_text() == detector.table(read_csv())


# The decks
@pytest.mark.parametrize("name", detector.DETECTORS)
def test_deck_timing_matches_the_study(name):
    text = (detector.DECKS / f"detector_{name}.sp").read_text()
    step, stop, start, limit = re.search(r"^\s*tran (\S+) (\S+) (\S+) (\S+)$", text, re.MULTILINE).groups()
    period = 1 / detector.CARRIER
    assert float(step.rstrip("p")) * 1e-12 == pytest.approx(period / detector.POINTS_PER_CYCLE, rel=1e-4)
    assert step == limit and stop == "2u" and start == "0"
    window = re.search(r"from=(\S+)u to=2u", text)[1]
    assert 2e-6 - float(window) * 1e-6 == pytest.approx(detector.AVERAGED_CYCLES * period, rel=1e-4)
    assert "set num_threads=1" in text
    low, high = re.search(r"^noise v\(out\) Vrf dec 10 (\S+) (\S+)$", text, re.MULTILINE).groups()
    assert (float(low), float(high.rstrip("k")) * 1e3) == detector.BAND_HZ
    assert re.search(r"^\.param .*cload=1p ibias=300n", text, re.MULTILINE)
    assert (detector.LOAD, detector.CURRENT) == (1e-12, 300e-9)


def test_follower_deck_reproduces_the_csv_at_tt(tmp_path, rows):
    log = run_deck(detector.deck_text("follower", "tt", detector.TIGHT), tmp_path / "follower_tt")
    values = parse(log, "follower")
    assert values["step_uv"][0] * 1e-6 / AMPLITUDES[0] ** 2 == pytest.approx(rows["follower", "tt"]["kdet"], rel=1e-4)
    assert values["noise_v"] * 1e6 == pytest.approx(rows["follower", "tt"]["noise_uv"], rel=1e-4)


def test_error_in_a_log_refused_even_with_exit_code_zero(tmp_path):
    deck = ("measure fails\nV1 a 0 1\nR1 a 0 1k\n.control\ndc V1 0 1 0.1\nmeas dc crossing when v(a)=5\n"
            "echo \"vout_v = 1\"\n.endc\n.end\n")
    with pytest.raises(DetectorError, match="reported"):
        run_deck(deck, tmp_path / "measure")
