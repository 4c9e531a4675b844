import numpy as np
import pytest

from measure.waveform import MeasureError, Waveform


def record(tmp_path, header, rows):
    path = tmp_path / "wave.txt"
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return path


# CLK swings from 0.2 to 1.0 V, so half swing is 0.6 V
CLOCK = [(0.0, 1.0, 0.0), (10e-9, 1.0, 0.1), (11e-9, 0.2, 0.2), (20e-9, 0.2, 0.3), (22e-9, 1.0, 0.4),
         (30e-9, 1.0, 0.5), (31e-9, 0.2, 0.6), (40e-9, 0.2, 0.7), (42e-9, 1.0, 0.8), (45e-9, 1.0, 0.9)]


def test_edges_at_half_swing(tmp_path):
    wave = Waveform(record(tmp_path, "time v(clk) v(vod)", CLOCK))
    rising, falling = wave.edges("clk")
    assert rising == pytest.approx([21e-9, 41e-9], rel=1e-12)
    assert falling == pytest.approx([10.5e-9, 30.5e-9], rel=1e-12)


def test_holds_end_at_rising_edges(tmp_path):
    wave = Waveform(record(tmp_path, "time clk vod", CLOCK))
    holds = wave.holds("clk", guard=1e-9)
    assert holds.starts == pytest.approx([10.5e-9, 30.5e-9], rel=1e-12)
    assert holds.ends == pytest.approx([21e-9, 41e-9], rel=1e-12)
    assert wave.at("vod", holds.samples) == pytest.approx([0.3, 0.7], rel=1e-9)


def test_open_hold_at_record_end(tmp_path):
    wave = Waveform(record(tmp_path, "time clk vod", CLOCK[:-2]))
    assert wave.holds("clk", guard=1e-9).ends.size == 1
    holds = wave.holds("clk", guard=1e-9, open_end=True)
    assert holds.ends == pytest.approx([21e-9, 40e-9], rel=1e-12)


def test_guard_longer_than_hold_fails(tmp_path):
    wave = Waveform(record(tmp_path, "time clk vod", CLOCK))
    with pytest.raises(MeasureError, match="guard"):
        wave.holds("clk", guard=20e-9)


def test_sample_outside_record_fails(tmp_path):
    wave = Waveform(record(tmp_path, "time clk vod", CLOCK))
    with pytest.raises(MeasureError, match="outside"):
        wave.at("vod", [50e-9])


def test_flat_clock_fails(tmp_path):
    wave = Waveform(record(tmp_path, "time clk vod", [(t, 1.0, v) for t, _, v in CLOCK]))
    with pytest.raises(MeasureError, match="does not toggle"):
        wave.edges("clk")


def test_columns_by_plain_or_vector_name(tmp_path):
    wave = Waveform(record(tmp_path, "time v(clk) vod", CLOCK))
    assert np.array_equal(wave.column("clk"), wave.column("v(clk)"))
    with pytest.raises(MeasureError, match="no column"):
        wave.column("voc")


def test_repeated_column_fails(tmp_path):
    with pytest.raises(MeasureError, match="repeated"):
        Waveform(record(tmp_path, "time vod vod", CLOCK))
