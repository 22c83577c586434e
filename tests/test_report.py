import pytest

from bellow import cli, report
from bellow.errors import Refusal
from bellow.report import ReportError
from bellow.testcells import CMIM_SIZES, MOS_SIZES, RPPD_SIZES


def write_logs(folder, bench, lines):
    for corner in report.CORNERS:
        log = folder / "spec" / bench / corner / "run.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text("\n".join(lines) + "\n")


def good_lines(ratio="1"):
    count = len(MOS_SIZES)
    return ["Circuit: * run at tt", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"] + \
        [f"id_model_na = {10 * (index + 1)}" for index in range(count)] + [f"id_ratio = {ratio}"] * count


def test_figures_keep_print_order():
    assert report.figures("a = 1\nb = 2\na = 3e-2\n") == {"a": [1.0, 0.03], "b": [2.0]}


def test_figures_refuse_garbled_value():
    with pytest.raises(ReportError, match="id_ratio"):
        report.figures("id_ratio = $&ratio1\n")


def test_table_lists_every_size_and_corner(tmp_path):
    for bench in ("nmos", "pmos"):
        write_logs(tmp_path, bench, good_lines("0.99999"))
    text = report.mos_table(tmp_path, "signoff/primitives.toml")
    assert text.count("0.99999") == 2 * len(MOS_SIZES) * len(report.CORNERS)
    assert "   * - 16/0.13, 8" in text


def test_missing_log_fails(tmp_path):
    write_logs(tmp_path, "nmos", good_lines())
    with pytest.raises(ReportError, match="pmos bench did not run"):
        report.mos_table(tmp_path, "config")


def test_missing_value_fails(tmp_path):
    for bench in ("nmos", "pmos"):
        write_logs(tmp_path, bench, good_lines()[:-1])
    with pytest.raises(ReportError, match="values of id_ratio"):
        report.mos_table(tmp_path, "config")


def test_cli_fails_without_run(tmp_path, capsys):
    assert cli.run("bellow.report", report.main, ["--run", str(tmp_path), "--doc", str(tmp_path)]) == 2
    assert not list(tmp_path.glob("*.rst"))


def rppd_lines(ratio="1"):
    count = len(RPPD_SIZES)
    return ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"] + \
        [f"r_model_ohm = {1000 * (index + 1)}" for index in range(count)] + [f"r_ratio = {ratio}"] * count


def test_rppd_table_lists_every_size_and_corner(tmp_path):
    write_logs(tmp_path, "rppd", rppd_lines("1.0001"))
    text = report.rppd_table(tmp_path, "signoff/primitives.toml")
    assert text.count("1.00010") == len(RPPD_SIZES) * len(report.CORNERS)
    assert "   * - 0.5/10, 4" in text
    assert "     - 4000, 1.00010" in text


def test_rppd_truncated_log_fails(tmp_path):
    write_logs(tmp_path, "rppd", rppd_lines()[:-1])
    with pytest.raises(ReportError, match="values of r_ratio"):
        report.rppd_table(tmp_path, "config")


def test_rppd_empty_figure_fails(tmp_path):
    write_logs(tmp_path, "rppd", rppd_lines()[:-1] + ["r_ratio = "])
    with pytest.raises(ReportError, match="r_ratio"):
        report.rppd_table(tmp_path, "config")


def test_cli_writes_only_after_every_table(tmp_path):
    write_logs(tmp_path, "rppd", rppd_lines())
    assert cli.run("bellow.report", report.main, ["--run", str(tmp_path), "--doc", str(tmp_path)]) == 2
    assert report.main(["--run", str(tmp_path), "--doc", str(tmp_path), "rppd"]) == 0
    assert [path.name for path in tmp_path.glob("*.rst")] == ["rppd_figures.rst"]


def test_cli_refuses_unknown_table(tmp_path):
    with pytest.raises(Refusal, match="cmos"):
        report.main(["--run", str(tmp_path), "--doc", str(tmp_path), "cmos"])


# cmim bench logs
def cmim_lines(ratio="1.01"):
    count = len(CMIM_SIZES)
    return ["Circuit: * run at tt"] + [f"c_model_ff = {2 * (index + 1)}" for index in range(count)] + \
        [f"c_ratio_size = {ratio}"] * count + ["c_ratio_least = 1.17", "c_ratio = 1.0126"]


def test_cmim_table_lists_every_size_and_corner(tmp_path):
    write_logs(tmp_path, "cmim", cmim_lines("1.0374"))
    text = report.cmim_table(tmp_path, "signoff/primitives.toml")
    assert text.count("1.0374") == len(CMIM_SIZES) * len(report.CORNERS)
    assert "   * - 1.14 x 1.145" in text
    assert "   * - 2 x 20" in text


def test_cmim_missing_log_fails(tmp_path):
    with pytest.raises(ReportError, match="cmim bench did not run"):
        report.cmim_table(tmp_path, "config")


@pytest.mark.parametrize("lines", [
    cmim_lines()[:-3],
    cmim_lines()[:5],
    cmim_lines()[:2],
    cmim_lines() + ["c_ratio_size = 1"],
    cmim_lines()[:-3] + ["c_ratio_size = $&ratio3"],
    cmim_lines()[:-3] + ["c_ratio_size = nan"],
    cmim_lines()[:-3] + ["c_ratio_size = inf"],
])
def test_cmim_garbled_or_truncated_log_fails(tmp_path, lines):
    write_logs(tmp_path, "cmim", lines)
    with pytest.raises(ReportError, match=r"c_(ratio|model_ff)"):
        report.cmim_table(tmp_path, "config")
