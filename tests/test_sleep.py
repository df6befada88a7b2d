# ==========================================================================
# test_sleep.py  retention and wake-up figures on made-up runs
# ==========================================================================

import numpy
import pytest

from trasens import readorder, retention, wake
from trasens.waveform import WaveformError

VDD = 1.2
PERIOD = readorder.PERIOD_NS * 1e-9


# --------------------------------------------------------------------------
# Retention
# --------------------------------------------------------------------------

def retention_run(pattern=0, vssa=0.27, flips=(), weak=None, stop=200e-9):
    """Bare-named vectors as wrdata writes them: every cell holds at VSSA and VDD."""
    time = numpy.linspace(0, stop, 201)
    data = {"time": time, "pat": numpy.full_like(time, pattern), "vssa": numpy.full_like(time, vssa)}
    for column in range(retention.BANK_COLUMNS):
        for row in range(readorder.ROWS):
            prefix = f"{retention.cell_prefix(column)}.xcell{row}"
            value = readorder.stored(row, column, pattern) ^ ((row, column) in flips)
            high = VDD if (weak is None or weak[0] != (row, column)) else vssa + weak[1]
            data[f"{prefix}.q"] = numpy.full_like(time, high if value else vssa)
            data[f"{prefix}.qb"] = numpy.full_like(time, vssa if value else high)
    return data


@pytest.mark.parametrize("pattern", [0, 1])
def test_retention_holding_array(pattern):
    figures = retention.judge(retention_run(pattern))
    assert figures["flips"] == 0
    assert figures["min_split_mv"] == pytest.approx(1e3 * (VDD - 0.27))
    assert figures["vssa_mv"] == pytest.approx(270.0)


def test_retention_counts_flips_in_the_pair_and_the_load():
    figures = retention.judge(retention_run(flips={(3, 15), (8, 2)}))
    assert figures["flips"] == 2
    assert figures["min_split_mv"] < 0


def test_retention_wrong_pattern_reads_every_cell_flipped():
    data = retention_run(0)
    data["pat"][:] = 1
    assert retention.judge(data)["flips"] == readorder.ROWS * retention.BANK_COLUMNS


@pytest.mark.parametrize("first, second", [(0.3, 0.6), (0.6, 0.3)])
def test_retention_weakest_cell_in_both_orders(first, second):
    one = retention.judge(retention_run(weak=((4, 0), first)))
    two = retention.judge(retention_run(weak=((9, 15), second)))
    assert one["min_split_mv"] == pytest.approx(1e3 * first)
    assert two["min_split_mv"] == pytest.approx(1e3 * second)


@pytest.mark.parametrize("rising", [True, False])
def test_retention_highest_source_level_in_both_orders(rising):
    data = retention_run()
    ramp = numpy.linspace(0.2, 0.3, data["time"].size)
    data["vssa"] = ramp if rising else ramp[::-1]
    assert retention.judge(data)["vssa_mv"] == pytest.approx(300.0)


def test_retention_short_run_fails():
    with pytest.raises(WaveformError, match="ends"):
        retention.judge(retention_run(stop=50e-9))


def test_retention_missing_cell_fails():
    data = retention_run()
    del data["xload.xcol7.xcell11.qb"]
    with pytest.raises(WaveformError, match="xcol7"):
        retention.judge(data)


def test_retention_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "retention.dat").write_text("time pat vssa\n0 0 0.27\n1e-9 0 nonsense\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="^retention: .*retention.dat"):
        retention.main()


# --------------------------------------------------------------------------
# Wake-up
# --------------------------------------------------------------------------

def wake_run(pattern=0, delay=2.2e-9, wrong=None, flip=None, level=0.27, bumps=(0.02, 0.02, 0.02), reads=3):
    """Asleep until the falling edge before the first read, then reads that flip DOUT."""
    sequence = wake.reads(pattern)
    stop = readorder.edge_ns(wake.FIRST_READ + reads) * 1e-9
    time = numpy.arange(0, stop + 1e-12, 5e-12)
    clock = numpy.zeros_like(time)
    for index in range(wake.FIRST_READ + len(sequence)):
        edge = readorder.edge_ns(index) * 1e-9
        clock[(time >= edge) & (time < edge + PERIOD / 2)] = VDD
    edges = [readorder.edge_ns(wake.FIRST_READ + index) * 1e-9 for index in range(len(sequence))]
    dout = numpy.full_like(time, VDD * (1 - sequence[0][2]))
    source = numpy.full_like(time, level)
    woken = edges[0] - PERIOD / 2
    source[time >= woken] = level * numpy.exp(-(time[time >= woken] - woken) / 0.3e-9)
    for index, (edge, (_, _, value)) in enumerate(zip(edges, sequence)):
        dout[time >= edge + delay] = VDD * (value ^ (index == wrong))
        source[(time >= edge + 1e-9) & (time < edge + 1.5e-9)] += bumps[index]
    data = {"time": time, "v(clk_in)": clock, "v(dout)": dout, "v(pat)": numpy.full_like(time, pattern),
            wake.VSSA: source}
    for column in range(readorder.COLUMNS):
        for row in range(readorder.ROWS):
            value = readorder.stored(row, column, pattern) ^ ((row, column) == flip)
            data[f"v(xtop.xcore.xslice.xcol{column}.xcell{row}.q)"] = numpy.full_like(time, VDD * value)
    return data


@pytest.mark.parametrize("pattern", [0, 1])
def test_wake_clean_run(pattern):
    figures = wake.judge(wake_run(pattern), VDD)
    assert figures["read_errors"] == 0
    assert figures["tcq_ns"] == pytest.approx(2.2, abs=0.01)
    assert figures["vssa_sleep_mv"] == pytest.approx(270.0)
    assert figures["vssa_mv"] == pytest.approx(270.0 * numpy.exp(-5 / 0.3), abs=0.01)
    assert figures["vssa_read_mv"] == pytest.approx(20.0, abs=0.1)


def test_wake_reads_both_values():
    assert {value for _, _, value in wake.reads(0)} == {0, 1}
    assert [value for _, _, value in wake.reads(1)] == [1 - value for _, _, value in wake.reads(0)]


def test_wake_clock_to_data_from_the_rising_edge():
    assert wake.judge(wake_run(delay=3.1e-9), VDD)["tcq_ns"] == pytest.approx(3.1, abs=0.01)


@pytest.mark.parametrize("level, shown", [(0.05, 50.0), (-0.02, 20.0)])
def test_wake_source_away_from_ground_at_the_read_edge(level, shown):
    data = wake_run()
    edge = readorder.edge_ns(wake.FIRST_READ) * 1e-9
    data[wake.VSSA][data["time"] <= edge + 0.5e-9] = level
    assert wake.judge(data, VDD)["vssa_mv"] == pytest.approx(shown)


@pytest.mark.parametrize("bumps, peak", [((0.04, 0.01, 0.02), 40.0), ((0.01, 0.02, 0.04), 40.0)])
def test_wake_read_bump_worst_in_both_orders(bumps, peak):
    assert wake.judge(wake_run(bumps=bumps), VDD)["vssa_read_mv"] == pytest.approx(peak, abs=0.1)


@pytest.mark.parametrize("index", [0, 2])
def test_wake_wrong_read_counts(index):
    assert wake.judge(wake_run(wrong=index), VDD)["read_errors"] == 1


def test_wake_first_read_that_never_arrives_is_a_whole_period():
    data = wake_run()
    data["v(dout)"][:] = VDD * (1 - wake.reads(0)[0][2])
    figures = wake.judge(data, VDD)
    assert figures["tcq_ns"] == pytest.approx(readorder.PERIOD_NS)
    assert figures["read_errors"] >= 1


def test_wake_flipped_cell_counts():
    assert wake.judge(wake_run(flip=(11, 0)), VDD)["read_errors"] == 1


def test_wake_short_run_fails():
    with pytest.raises(WaveformError):
        wake.judge(wake_run(reads=2), VDD)


def test_wake_missing_source_fails():
    data = wake_run()
    del data[wake.VSSA]
    with pytest.raises(WaveformError, match="vssa"):
        wake.judge(data, VDD)


def test_wake_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "wake.dat").write_text("time v(clk_in)\n0 0\n1e-9\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(SystemExit, match="^wake: .*wake.dat"):
        wake.main()


# --------------------------------------------------------------------------
# Generated decks
# --------------------------------------------------------------------------

def test_sleep_includes_match_their_generator():
    import importlib.util
    from pathlib import Path

    benches = Path(__file__).resolve().parent.parent / "benches"
    spec = importlib.util.spec_from_file_location("gen_sleep", benches / "gen_sleep.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    expected = {
        "array_load.inc": generator.array_load(),
        "pair_contents.inc": generator.pair_contents(),
        "array_nodes.inc": generator.array_nodes(),
        "wake_stimulus.inc": generator.wake_stimulus(),
    }
    for name, lines in expected.items():
        assert (benches / name).read_text() == "\n".join(lines), name
