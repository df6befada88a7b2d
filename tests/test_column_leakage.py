# ==========================================================================
# test_column_leakage.py  column and leakage figures on made-up runs
# ==========================================================================

import numpy
import pytest

from trasens import column, leakage, readorder
from trasens.waveform import WaveformError

VDD = 1.2
PERIOD = readorder.PERIOD_NS * 1e-9
SHARES = {"i(vslice)": 0.25, "i(vamp)": 0.5, "i(vlatch)": 0.25}
SLICE = "v(xtop.xcore.xslice"


# --------------------------------------------------------------------------
# Column run
# --------------------------------------------------------------------------

def column_run(pattern=0, delays=None, glitch=None, flip=None, wrong=None, skews=None, droops=None, resets=None,
               releases=None, decides=None, afters=None, falls=None, restores=None):
    """Waveforms of an ideal run: DOUT follows each read after its delay."""
    sequence = readorder.reads(pattern)
    time = numpy.arange(0, readorder.edge_ns(len(sequence)) * 1e-9 + 1e-12, 5e-12)
    edges = [readorder.edge_ns(index) * 1e-9 for index in range(len(sequence))]
    clock = numpy.zeros_like(time)
    precharge_off = numpy.zeros_like(time)
    dout = numpy.zeros_like(time)
    wordlines = {row: numpy.zeros_like(time) for row in range(readorder.ROWS)}
    sae, sae_n = numpy.zeros_like(time), numpy.full_like(time, VDD)
    bitlines = {name: numpy.full_like(time, VDD) for name in ("bl0", "blb0", "bl1", "blb1")}
    outputs = {name: numpy.zeros_like(time) for name in ("so", "sob")}
    data_lines = {name: numpy.full_like(time, VDD) for name in ("dl", "dlb")}
    integrators = {name: numpy.full_like(time, VDD) for name in ("xsa.di", "xsa.dib")}
    supplies = {name: numpy.zeros_like(time) for name in SHARES}
    for index, (edge, (row, col, value, _)) in enumerate(zip(edges, sequence)):
        clock[(time >= edge) & (time < edge + PERIOD / 2)] = VDD
        precharge_off[(time >= edge + (releases or {}).get(index, 0.1e-9)) & (time < edge + PERIOD / 2)] = VDD
        delay = (delays or {}).get(index, 2.0e-9)
        shown = value ^ (index == wrong)
        dout[time >= edge + delay] = VDD * shown
        wordlines[row][(time >= edge + 1e-9) & (time < edge + 2e-9)] = VDD

        # SAE fires 50 ps before the wordline falls unless told otherwise
        fire = edge + 2e-9 - (skews or {}).get(index, 50e-12)
        sae[(time >= fire) & (time < edge + PERIOD / 2)] = VDD
        sae_n[(time >= fire) & (time < edge + (resets or {}).get(index, 4e-9))] = 0.0
        # SAE_N falls linearly over 50 ps unless told otherwise
        fall = (falls or {}).get(index, 50e-12)
        ramp = (time >= fire) & (time < fire + fall)
        sae_n[ramp] = VDD * (1 - (time[ramp] - fire) / fall)
        # DI stands this far below VDD until just after the wordline rises
        integrators["xsa.di"][(time >= edge) & (time < edge + 1.1e-9)] = VDD - (restores or {}).get(index, 0.0)

        # the low bitline falls 0.2 V in the window, the high one droops after SAE
        low, high = (f"bl{col}", f"blb{col}") if value == 0 else (f"blb{col}", f"bl{col}")
        window = (time >= edge + 1e-9) & (time < edge + PERIOD / 2)
        bitlines[low][window] = VDD - 0.2 * numpy.clip((time[window] - edge - 1e-9) / 1e-9, 0, 1)
        after = (time >= fire) & (time < edge + PERIOD / 2)
        ramp = numpy.clip((time[after] - fire - 0.1e-9) / 0.5e-9, 0, 1)
        bitlines[high][after] = VDD - (droops or {}).get(index, 0.02) * ramp
        data_lines["dl" if value == 0 else "dlb"][window] = bitlines[low][window]

        # SO or SOB crosses VDD/2 0.2 ns after SAE unless told otherwise
        decided = fire + (decides or {}).get(index, 0.2e-9)
        outputs["so" if value else "sob"][after] = VDD * numpy.clip((time[after] - fire) / (2 * (decided - fire)), 0, 1)

        # 50 uA of crowbar on the amplifier, then a step inside the window
        # that averages to the read's own current from 0.9 to 1.1 ns after
        # the decision
        drawn = (afters or {}).get(index, 2e-6)
        for start, stop, level in ((fire, decided + 0.5e-9, None), (decided + 0.5e-9, decided + 1.05e-9, drawn - 1e-6),
                                   (decided + 1.05e-9, decided + 1.5e-9, drawn + 3e-6),
                                   (decided + 1.5e-9, edge + PERIOD / 2, drawn / 2)):
            span = (time >= start) & (time < stop)
            for name, share in SHARES.items():
                supplies[name][span] = -(50e-6 * (name == "i(vamp)") if level is None else share * level)
    if glitch:
        index, row, height = glitch
        wordlines[row][(time >= edges[index] + 3e-9) & (time < edges[index] + 3.2e-9)] = height
    data = {"time": time, "v(clk_in)": clock, "v(dout)": dout, "v(pat)": numpy.full_like(time, pattern),
            "v(xtop.pre_n)": precharge_off,
            "v(xtop.xcore.rwl)": numpy.zeros_like(time), "v(xtop.xcore.sae)": sae, "v(xtop.xcore.sae_n)": sae_n}
    data |= {f"v(xtop.xcore.xslice.{name})": line for name, line in (bitlines | outputs | data_lines | integrators).items()}
    data |= supplies
    data |= {f"v(xtop.wl{row})": line for row, line in wordlines.items()}
    for col in range(readorder.COLUMNS):
        for row in range(readorder.ROWS):
            stored = readorder.stored(row, col, pattern) ^ ((row, col) == flip)
            data[f"v(xtop.xcore.xslice.xcol{col}.xcell{row}.q)"] = numpy.full_like(time, VDD * stored)
    return data


@pytest.mark.parametrize("pattern", [0, 1])
def test_clean_run(pattern):
    figures = column.judge(column_run(pattern), VDD)
    assert figures["read_errors"] == 0
    assert figures["tcq_ns"] == pytest.approx(2.0, abs=0.01)
    assert figures["wl_glitch_pct"] == pytest.approx(0.0)


@pytest.mark.parametrize("slow, fast", [(3, 7), (7, 3)])
def test_worst_clock_to_data_in_both_orders(slow, fast):
    figures = column.judge(column_run(delays={slow: 2.7e-9, fast: 1.5e-9}), VDD)
    assert figures["tcq_ns"] == pytest.approx(2.7, abs=0.01)


def test_warm_up_read_is_not_measured():
    figures = column.judge(column_run(delays={0: 4.0e-9}), VDD)
    assert figures["tcq_ns"] == pytest.approx(2.0, abs=0.01)


def test_wrong_read_and_flipped_cell_count():
    figures = column.judge(column_run(wrong=5), VDD)
    assert figures["dout_errors"] >= 1 and figures["read_errors"] >= 1
    figures = column.judge(column_run(flip=(9, 1)), VDD)
    assert figures == pytest.approx({**figures, "cell_flips": 1, "read_errors": 1, "dout_errors": 0})


def test_unselected_wordline_glitch():
    sequence = readorder.reads(0)
    row = (sequence[4][0] + 3) % readorder.ROWS
    figures = column.judge(column_run(glitch=(4, row, 0.3)), VDD)
    assert figures["wl_glitch_pct"] == pytest.approx(25.0)


def test_window_figures_of_a_clean_run():
    figures = column.judge(column_run(), VDD)
    assert figures["wl_fall_after_sae_ps"] == pytest.approx(50.0, abs=10.0)
    assert figures["wl_sae_skew_ps"] == pytest.approx(50.0, abs=10.0)
    assert figures["bl_droop_mv"] == pytest.approx(20.0, abs=0.5)
    assert figures["sae_n_margin_ns"] == pytest.approx(6.0, abs=0.01)


@pytest.mark.parametrize("late, early", [(3, 8), (8, 3)])
def test_worst_wordline_skew_keeps_its_sign(late, early):
    figures = column.judge(column_run(skews={late: 80e-12, early: -150e-12}), VDD)
    assert figures["wl_fall_after_sae_ps"] == pytest.approx(-150.0, abs=10.0)
    assert figures["wl_sae_skew_ps"] == pytest.approx(150.0, abs=10.0)


@pytest.mark.parametrize("deep, shallow", [(4, 9), (9, 4)])
def test_worst_droop_and_reset_margin(deep, shallow):
    figures = column.judge(column_run(droops={deep: 0.3, shallow: 0.1}, resets={deep: 8e-9, shallow: 5e-9}), VDD)
    assert figures["bl_droop_mv"] == pytest.approx(300.0, abs=0.5)
    assert figures["sae_n_margin_ns"] == pytest.approx(2.0, abs=0.01)


def test_precharge_lead_of_a_clean_run():
    assert column.judge(column_run(), VDD)["pre_n_lead_ps"] == pytest.approx(900.0, abs=10.0)


@pytest.mark.parametrize("late, early", [(3, 8), (8, 3)])
def test_worst_precharge_lead_in_both_orders(late, early):
    figures = column.judge(column_run(releases={late: 1.3e-9, early: 0.4e-9}), VDD)
    assert figures["pre_n_lead_ps"] == pytest.approx(-300.0, abs=10.0)


def test_unselected_wordline_before_precharge_release_counts():
    sequence = readorder.reads(0)
    data = column_run(releases={6: 0.6e-9})
    row = (sequence[6][0] + 5) % readorder.ROWS
    edge = readorder.edge_ns(6) * 1e-9
    time = data["time"]
    data[f"v(xtop.wl{row})"][(time >= edge + 0.2e-9) & (time < edge + 0.3e-9)] = VDD
    assert column.judge(data, VDD)["pre_n_lead_ps"] == pytest.approx(-400.0, abs=10.0)


def test_run_without_precharge_fails():
    data = column_run()
    del data["v(xtop.pre_n)"]
    with pytest.raises(WaveformError):
        column.judge(data, VDD)


def test_sae_that_never_fires_fails():
    data = column_run()
    data["v(xtop.xcore.sae)"] = numpy.zeros_like(data["time"])
    with pytest.raises(WaveformError):
        column.judge(data, VDD)


def test_short_run_fails():
    data = column_run()
    cut = data["time"] < 200e-9
    with pytest.raises(WaveformError):
        column.judge({name: values[cut] for name, values in data.items()}, VDD)


# --------------------------------------------------------------------------
# Current after the decision and data lines against the rails
# --------------------------------------------------------------------------

def test_current_after_decision_of_a_clean_run():
    # 1 uA before the step and 5 uA after it, 0.15 and 0.05 ns of the window
    figures = column.judge(column_run(), VDD)
    assert figures["slice_ua_after_decision"] == pytest.approx(2.0, abs=0.06)


def test_current_is_timed_from_the_decision_not_from_sae():
    # read from SAE, the window would fall 0.4 ns early, on 4 uA
    figures = column.judge(column_run(decides={index: 0.6e-9 for index in range(33)}, afters={12: 5e-6}), VDD)
    assert figures["slice_ua_after_decision"] == pytest.approx(5.0, abs=0.06)


@pytest.mark.parametrize("high, low", [(3, 8), (8, 3)])
def test_worst_current_after_decision_in_both_orders(high, low):
    figures = column.judge(column_run(afters={high: 4.5e-6, low: 3.5e-6}), VDD)
    assert figures["slice_ua_after_decision"] == pytest.approx(4.5, abs=0.06)


def test_current_after_decision_counts_the_warm_up_read():
    figures = column.judge(column_run(afters={0: 6e-6}), VDD)
    assert figures["slice_ua_after_decision"] == pytest.approx(6.0, abs=0.06)


def test_data_lines_of_a_clean_run():
    # precharged to VDD, and 0.2 V down at most in a read
    figures = column.judge(column_run(), VDD)
    assert figures["dl_above_vdd_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["dl_below_vss_mv"] == pytest.approx(-1000.0, abs=1e-6)


def _bump(data, line, index, level):
    """Hold one data line at level for 0.1 ns, 3 ns after the read's clock edge."""
    edge = readorder.edge_ns(index) * 1e-9
    time = data["time"]
    data[f"{SLICE}.{line})"][(time >= edge + 3e-9) & (time < edge + 3.1e-9)] = level
    return data


@pytest.mark.parametrize("high, low", [(3, 8), (8, 3)])
def test_worst_data_line_levels_in_both_orders(high, low):
    data = _bump(_bump(column_run(), "dl", high, VDD + 0.045), "dlb", low, VDD + 0.02)
    data = _bump(_bump(data, "dlb", high + 1, -0.035), "dl", low + 1, -0.01)
    figures = column.judge(data, VDD)
    assert figures["dl_above_vdd_mv"] == pytest.approx(45.0, abs=1e-6)
    assert figures["dl_below_vss_mv"] == pytest.approx(35.0, abs=1e-6)


def test_data_lines_before_the_first_edge_do_not_count():
    data = column_run()
    time = data["time"]
    settling = (time >= 2e-9) & (time < 3e-9)
    data[f"{SLICE}.dl)"][settling] = VDD + 0.3
    data[f"{SLICE}.dlb)"][settling] = -0.3
    figures = column.judge(_bump(data, "dlb", 0, VDD + 0.01), VDD)
    assert figures["dl_above_vdd_mv"] == pytest.approx(10.0, abs=1e-6)
    assert figures["dl_below_vss_mv"] == pytest.approx(-1000.0, abs=1e-6)


@pytest.mark.parametrize("name", ["i(vslice)", "i(vamp)", "i(vlatch)", f"{SLICE}.dlb)", f"{SLICE}.so)", f"{SLICE}.xsa.di)",
                                  f"{SLICE}.xsa.dib)"])
def test_run_without_a_new_vector_fails(name):
    data = column_run()
    del data[name]
    with pytest.raises(WaveformError):
        column.judge(data, VDD)


def test_sae_n_fall_and_restore_of_a_clean_run():
    figures = column.judge(column_run(), VDD)
    assert figures["sae_n_fall_ps"] == pytest.approx(40.0, abs=1.0)
    assert figures["di_below_vdd_at_wl_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("slow, quick", [(3, 5), (5, 3)])
def test_worst_sae_n_fall_and_restore_in_both_orders(slow, quick):
    figures = column.judge(column_run(falls={slow: 400e-12, quick: 20e-12}, restores={slow: 0.15, quick: 0.01}), VDD)
    assert figures["sae_n_fall_ps"] == pytest.approx(320.0, abs=2.0)
    assert figures["di_below_vdd_at_wl_mv"] == pytest.approx(150.0, abs=1e-6)


def test_sae_n_that_never_falls_fails():
    data = column_run()
    data["v(xtop.xcore.sae_n)"] = numpy.full_like(data["time"], VDD)
    with pytest.raises(WaveformError):
        column.judge(data, VDD)


def test_amplifier_that_never_decides_fails():
    data = column_run()
    data[f"{SLICE}.so)"] = data[f"{SLICE}.sob)"] = numpy.full_like(data["time"], 0.4 * VDD)
    with pytest.raises(WaveformError, match="SOB"):
        column.judge(data, VDD)


def test_current_window_past_the_run_fails():
    data = column_run()
    cut = data["time"] < readorder.edge_ns(32) * 1e-9 + 3.5e-9
    with pytest.raises(WaveformError):
        column.judge({name: values[cut] for name, values in data.items()}, VDD)


# --------------------------------------------------------------------------
# Leakage
# --------------------------------------------------------------------------

LINES = {"vcol": 0.1, "vmux": 0.2, "vamp": 0.3, "vlatch": 0.4}


def leakage_run(final, tau, level=0.265):
    """The four measured supplies share the total as LINES gives, each settling alike."""
    time = numpy.linspace(0, 2.1e-6, 4201)
    total = final + 5 * final * numpy.exp(-time / tau)
    data = {"time": time, "v(vssa)": numpy.full_like(time, level)}
    return data | {f"i({source})": -share * total for source, share in LINES.items()}


def test_settled_leakage_is_positive_nanoamps():
    figures = leakage.judge(leakage_run(20e-9, 50e-9))
    assert figures["i_leak_na"] == pytest.approx(20.0, rel=1e-3)
    assert figures["i_leak_1us_na"] == pytest.approx(20.0, rel=1e-3)
    assert figures["vssa_mv"] == pytest.approx(265.0)


def test_each_supply_is_printed_on_its_own():
    figures = leakage.judge(leakage_run(20e-9, 50e-9))
    assert [figures[f"i_{name}_na"] for name in ("cells", "mux", "amp", "latch")] == \
        pytest.approx([2.0, 4.0, 6.0, 8.0], rel=1e-3)


def test_total_counts_a_supply_that_takes_current_back():
    data = leakage_run(20e-9, 50e-9)
    data["i(vmux)"] = -data["i(vmux)"]
    figures = leakage.judge(data)
    assert figures["i_mux_na"] == pytest.approx(-4.0, rel=1e-3)
    assert figures["i_leak_na"] == pytest.approx(12.0, rel=1e-3)


def test_leakage_source_level_is_read_late():
    data = leakage_run(20e-9, 50e-9)
    data["v(vssa)"] = numpy.where(data["time"] < 1.5e-6, 0.1, 0.3)
    assert leakage.judge(data)["vssa_mv"] == pytest.approx(300.0)


def test_leakage_still_settling_fails():
    with pytest.raises(WaveformError, match="settling"):
        leakage.judge(leakage_run(20e-9, 0.8e-6))


def test_settling_is_judged_on_the_total():
    # the latch alone drifts by more than 5%, but the total settles
    data = leakage_run(20e-9, 50e-9)
    drift = 1e-9 * data["time"] / 1e-6
    data["i(vlatch)"] = data["i(vlatch)"] - drift
    data["i(vcol)"] = data["i(vcol)"] + drift
    figures = leakage.judge(data)
    assert figures["i_leak_na"] == pytest.approx(20.0, rel=1e-3)
    assert figures["i_latch_na"] == pytest.approx(10.0, rel=1e-3)


def test_leakage_without_source_level_fails():
    data = leakage_run(20e-9, 50e-9)
    del data["v(vssa)"]
    with pytest.raises(WaveformError, match="vssa"):
        leakage.judge(data)


@pytest.mark.parametrize("source", list(LINES))
def test_leakage_without_a_supply_fails(source):
    data = leakage_run(20e-9, 50e-9)
    del data[f"i({source})"]
    with pytest.raises(WaveformError, match=source):
        leakage.judge(data)


def test_leakage_figures_printed_from_the_run_folder(tmp_path, monkeypatch, capsys):
    data = leakage_run(20e-9, 50e-9)
    numpy.savetxt(tmp_path / "leakage.dat", numpy.column_stack(list(data.values())), header=" ".join(data), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    leakage.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == list(leakage.judge(data))
    assert float(printed["i_leak_na"]) == pytest.approx(20.0, rel=1e-3)


def test_leakage_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "leakage.dat").write_text("time i(vcol)\n0 1e-9\n1e-9\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="^leakage: .*leakage.dat"):
        leakage.main()
