import pytest

from measure import rail

CASES = "tests/cases"


def test_known_total(tmp_path):
    analog = tmp_path / "idd.txt"
    analog.write_text("1.5e-06\n")
    total = rail.rail_current(rail.read_analog_current(analog), rail.read_total_power(f"{CASES}/power_report.txt"), 1.2)
    assert total == pytest.approx(1.5e-6 + 1.8e-6 / 1.2, rel=1e-9)
    assert total == pytest.approx(3.0e-6, rel=1e-9)


def test_power_is_divided_by_the_rail_not_multiplied(tmp_path):
    analog = tmp_path / "idd.txt"
    analog.write_text("0.5e-06")
    low = rail.rail_current(rail.read_analog_current(analog), 1.2e-6, 1.2)
    high = rail.rail_current(rail.read_analog_current(analog), 1.2e-6, 0.6)
    assert low == pytest.approx(1.5e-6)
    assert high == pytest.approx(2.5e-6)


def test_missing_flow_report_fails(tmp_path, capsys):
    analog = tmp_path / "idd.txt"
    analog.write_text("1e-6")
    code = rail.main(["--analog", str(analog), "--power", str(tmp_path / "none.rpt"), "--vdd", "1.2"])
    assert code == 1
    assert "has not been through the flow" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", "nan nan", "1e-6 2e-6", "-1e-6", "abc"])
def test_garbled_analog_current_fails(tmp_path, text):
    analog = tmp_path / "idd.txt"
    analog.write_text(text)
    with pytest.raises(rail.MeasureError):
        rail.read_analog_current(analog)


def test_garbled_power_report_fails(tmp_path):
    report = tmp_path / "power.rpt"
    report.write_text("Total 1e-6 oops\n")
    with pytest.raises(rail.MeasureError):
        rail.read_total_power(report)
    report.write_text("Group Internal\n")
    with pytest.raises(rail.MeasureError):
        rail.read_total_power(report)


def test_printed_figures(tmp_path, capsys):
    analog = tmp_path / "idd.txt"
    analog.write_text("1.5e-6")
    assert rail.main(["--analog", str(analog), "--power", f"{CASES}/power_report.txt", "--vdd", "1.2"]) == 0
    out = capsys.readouterr().out
    assert "idd_ua = 3.0000" in out
