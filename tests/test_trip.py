import numpy as np
import pytest

from measure import trip

VDD = 1.2
REFERENCE = 0.3


def waveform(up, down, points=4001):
    time = np.linspace(0, 80e-6, points)
    inp = np.interp(time, [0, 40e-6, 80e-6], [0.27, 0.33, 0.27])
    rising = time <= 40e-6
    high = np.where(rising, inp > up, inp > down)
    outp = np.where(high, VDD, 0.0)
    inn = np.full_like(time, REFERENCE)
    return time, inp, outp, inn


def write(path, time, inp, outp, inn):
    np.savetxt(path, np.column_stack([time, inp, time, outp, time, inn]))
    return path


def test_known_offset_and_hysteresis(tmp_path):
    path = write(tmp_path / "trip.txt", *waveform(0.310, 0.296))
    result = trip.measure(str(path), VDD)
    assert result["offset_mv"] == pytest.approx(3.0, abs=0.05)
    assert result["hysteresis_mv"] == pytest.approx(14.0, abs=0.05)
    assert result["trip_up_mv"] == pytest.approx(310.0, abs=0.05)
    assert result["trip_dn_mv"] == pytest.approx(296.0, abs=0.05)


def test_negative_offset_is_signed(tmp_path):
    path = write(tmp_path / "trip.txt", *waveform(0.298, 0.290))
    result = trip.measure(str(path), VDD)
    assert result["offset_mv"] == pytest.approx(-6.0, abs=0.05)
    assert result["hysteresis_mv"] == pytest.approx(8.0, abs=0.05)


def test_swapped_directions_differ(tmp_path):
    straight = trip.measure(str(write(tmp_path / "a.txt", *waveform(0.310, 0.296))), VDD)
    swapped = trip.measure(str(write(tmp_path / "b.txt", *waveform(0.296, 0.310))), VDD)
    assert swapped["hysteresis_mv"] == pytest.approx(-14.0, abs=0.05)
    assert swapped["hysteresis_mv"] != pytest.approx(straight["hysteresis_mv"], abs=1.0)


def test_kickback_dip_at_the_trip(tmp_path):
    time, inp, outp, inn = waveform(0.310, 0.296)
    flip = int(np.argmax(outp > VDD / 2))
    inp[flip + 1:flip + 4] -= 0.002
    result = trip.measure(str(write(tmp_path / "trip.txt", time, inp, outp, inn)), VDD)
    assert result["hysteresis_mv"] == pytest.approx(14.0, abs=0.5)


def test_rail_taken_from_output_when_not_given(tmp_path):
    path = write(tmp_path / "trip.txt", *waveform(0.310, 0.296))
    assert trip.measure(str(path))["offset_mv"] == pytest.approx(3.0, abs=0.05)


def test_missing_file_fails(tmp_path):
    with pytest.raises(trip.TripError):
        trip.measure(str(tmp_path / "absent.txt"), VDD)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "trip.txt"
    path.write_text("")
    with pytest.raises(trip.TripError):
        trip.measure(str(path), VDD)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "trip.txt"
    path.write_text("0 0.27 0 0.0 0 0.3\n1e-9 abc 1e-9 zz 1e-9 0.3\n")
    with pytest.raises(trip.TripError):
        trip.measure(str(path), VDD)


def test_no_crossing_fails(tmp_path):
    time, inp, outp, inn = waveform(0.310, 0.296)
    with pytest.raises(trip.TripError, match="never crosses"):
        trip.measure(str(write(tmp_path / "trip.txt", time, inp, np.zeros_like(outp), inn)), VDD)


def test_one_direction_only_fails(tmp_path):
    time, inp, outp, inn = waveform(0.310, 0.296)
    outp = np.where(time <= 40e-6, outp, VDD)
    with pytest.raises(trip.TripError, match="falling"):
        trip.measure(str(write(tmp_path / "trip.txt", time, inp, outp, inn)), VDD)


def test_main_exits_nonzero_on_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trip.main() == 1
    assert "no waveform file" in capsys.readouterr().err
