# ==========================================================================
# test_sens_measure.py  window, gain and path helpers of the sensitivity bench
# ==========================================================================

import os
from pathlib import Path

import numpy
import pytest

from trasens import netlist, sens, waveform

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
TIME = numpy.linspace(0, 4e-9, 4001)


def _ramp(time, start, stop, low, high):
    return numpy.interp(time, [start, stop], [low, high])


def _wordline(rise_start=1.0e-9, fall_start=1.6e-9, edge=0.1e-9):
    """A trapezoid: 50% up at rise_start + edge/2, 90% down at fall_start + edge/10, 10% at fall_start + 0.9 edge."""
    up = _ramp(TIME, rise_start, rise_start + edge, 0.0, VDD)
    down = _ramp(TIME, fall_start, fall_start + edge, 0.0, VDD)
    return up - down


def _bitline(start, stop, slope):
    """Falls from VDD at slope between start and stop, flat elsewhere."""
    return VDD - slope * (numpy.clip(TIME, start, stop) - start)


# --------------------------------------------------------------------------
# Wordline window, split and slope
# --------------------------------------------------------------------------

def test_window_edges_of_a_trapezoid():
    rise, falling, fall = waveform.wordline_window(TIME, _wordline(), VDD)
    assert rise == pytest.approx(1.05e-9, abs=1e-13)
    assert falling == pytest.approx(1.61e-9, abs=1e-13)
    assert fall == pytest.approx(1.69e-9, abs=1e-13)


def test_split_at_the_fall_and_slope_before_it():
    low = _bitline(1.05e-9, 1.61e-9, 0.2e9)
    found = waveform.split_at_window_end(TIME, _wordline(), numpy.full_like(TIME, VDD), low, VDD, 60e-12)
    assert found["split"] == pytest.approx(0.2e9 * 0.56e-9, rel=1e-6)
    assert found["slope"] == pytest.approx(0.2e9, rel=1e-3)
    assert found["window"] == pytest.approx(0.64e-9, abs=1e-13)
    assert found["rise"] == pytest.approx(1.05e-9, abs=1e-13)
    assert found["fall"] == pytest.approx(1.69e-9, abs=1e-13)


def test_split_is_read_at_the_end_of_the_fall():
    # The bitline keeps falling through the wordline's edge, so reading at the
    # start of the fall or at its middle would give less.
    low = _bitline(1.05e-9, 2.0e-9, 0.2e9)
    found = waveform.split_at_window_end(TIME, _wordline(), numpy.full_like(TIME, VDD), low, VDD, 60e-12)
    assert found["split"] == pytest.approx(0.2e9 * 0.64e-9, rel=1e-6)


def test_split_and_slope_do_not_depend_on_which_bitline_falls():
    low = _bitline(1.05e-9, 1.61e-9, 0.2e9)
    high = numpy.full_like(TIME, VDD)
    one = waveform.split_at_window_end(TIME, _wordline(), high, low, VDD, 60e-12)
    other = waveform.split_at_window_end(TIME, _wordline(), low, high, VDD, 60e-12)
    assert other == pytest.approx(one)


def test_split_that_shrinks_before_the_fall_gives_a_negative_slope():
    low = _bitline(1.05e-9, 1.4e-9, 0.4e9) + 0.1e9 * (numpy.clip(TIME, 1.4e-9, 1.61e-9) - 1.4e-9)
    found = waveform.split_at_window_end(TIME, _wordline(), numpy.full_like(TIME, VDD), low, VDD, 60e-12)
    assert found["split"] > 0
    assert found["slope"] == pytest.approx(-0.1e9, rel=1e-3)


def test_wordline_that_never_falls_fails():
    stuck = _ramp(TIME, 1.0e-9, 1.1e-9, 0.0, VDD)
    with pytest.raises(waveform.WaveformError):
        waveform.split_at_window_end(TIME, stuck, numpy.full_like(TIME, VDD), _bitline(1e-9, 2e-9, 0.2e9), VDD, 60e-12)


def test_no_split_fails():
    high = numpy.full_like(TIME, VDD)
    with pytest.raises(waveform.WaveformError, match="no split"):
        waveform.split_at_window_end(TIME, _wordline(), high, high.copy(), VDD, 60e-12)


def _read_run(sae_time=21.3e-9):
    """Two clock edges, a wordline from 20.7 to 21.2 ns on the second, and a bitline falling at 0.4 V/ns."""
    time = numpy.linspace(0, 25e-9, 25001)
    clock = _ramp(time, 9.95e-9, 10.05e-9, 0, VDD) - _ramp(time, 14.95e-9, 15.05e-9, 0, VDD) + _ramp(time, 19.95e-9, 20.05e-9, 0, VDD)
    wordline = _ramp(time, 20.65e-9, 20.75e-9, 0, VDD) - _ramp(time, 21.15e-9, 21.25e-9, 0, VDD)
    low = VDD - 0.4e9 * (numpy.clip(time, 20.7e-9, 21.16e-9) - 20.7e-9)
    return {"time": time, "v(clk_in)": clock, "v(xtop.wl0)": wordline, "v(xtop.xcore.sae)": _ramp(time, sae_time - 0.05e-9, sae_time + 0.05e-9, 0, VDD),
            "v(dout)": VDD - _ramp(time, 21.95e-9, 22.05e-9, 0, VDD),
            "v(xtop.xcore.xslice.bl0)": low, "v(xtop.xcore.xslice.blb0)": numpy.full_like(time, VDD)}


def test_read_figures_of_the_second_read():
    figures = sens.judge_read(_read_run(), VDD)
    assert figures["clk_wl_ns"] == pytest.approx(0.7, abs=1e-3)
    assert figures["tcq_ns"] == pytest.approx(2.0, abs=1e-3)
    assert figures["wl_sae_ns"] == pytest.approx(0.6, abs=1e-3)
    assert figures["window_ns"] == pytest.approx(0.54, abs=1e-3)
    assert figures["wl_off_sae_ps"] == pytest.approx(-60, abs=1)
    assert figures["split_v"] == pytest.approx(0.4 * 0.46, rel=1e-3)
    assert figures["slope_v_s"] == pytest.approx(0.4e9, rel=1e-3)


@pytest.mark.parametrize("falling", ["bl", "blb"])
def test_model_window_names_the_falling_bitline(falling):
    from trasens import model
    run = _read_run()
    if falling == "blb":
        run["v(xtop.xcore.xslice.bl0)"], run["v(xtop.xcore.xslice.blb0)"] = \
            run["v(xtop.xcore.xslice.blb0)"], run["v(xtop.xcore.xslice.bl0)"]
    figures = model.window_figures(run, "v(xtop.wl0)", "v(xtop.xcore.xslice.bl0)", "v(xtop.xcore.xslice.blb0)", VDD, 20e-9)
    assert figures["falling"] == falling
    assert figures["split_v"] == pytest.approx(0.4 * 0.46, rel=1e-3)


def test_read_with_the_wordline_off_after_sae():
    assert sens.judge_read(_read_run(21.1e-9), VDD)["wl_off_sae_ps"] == pytest.approx(140, abs=1)


def test_read_without_sae_fails():
    run = _read_run()
    run["v(xtop.xcore.sae)"] = numpy.zeros_like(run["time"])
    with pytest.raises(waveform.WaveformError):
        sens.judge_read(run, VDD)
    del run["v(dout)"]
    with pytest.raises(waveform.WaveformError):
        sens.judge_read(run, VDD)


# --------------------------------------------------------------------------
# Latch reset exit and first-stage gain
# --------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(2.0e-9, 2.1e-9), (2.1e-9, 2.0e-9)])
def test_reset_exit_takes_the_earlier_output(first, second):
    out = _ramp(TIME, first - 0.05e-9, first + 0.05e-9, 0.0, VDD)
    out_b = _ramp(TIME, second - 0.05e-9, second + 0.05e-9, 0.0, VDD)
    assert waveform.reset_exit(TIME, out, out_b, VDD / 2) == pytest.approx(2.0e-9, abs=1e-13)


def test_reset_exit_ignores_edges_before_start_and_fails_without_one():
    out = _ramp(TIME, 0.95e-9, 1.05e-9, 0.0, VDD)
    flat = numpy.zeros_like(TIME)
    assert waveform.reset_exit(TIME, out, flat, VDD / 2) == pytest.approx(1.0e-9, abs=1e-13)
    with pytest.raises(waveform.WaveformError):
        waveform.reset_exit(TIME, out, flat, VDD / 2, start=1.5e-9)


def test_differential_gain_cancels_offset():
    assert waveform.differential_gain(0.022, -0.018, 0.005, -0.005) == pytest.approx(4.0)
    assert waveform.differential_gain(-0.018, 0.022, -0.005, 0.005) == pytest.approx(4.0)
    assert waveform.differential_gain(-0.02, 0.02, 0.005, -0.005) == pytest.approx(-4.0)
    with pytest.raises(waveform.WaveformError):
        waveform.differential_gain(0.02, -0.02, 0.005, 0.005)


def _amplifier_run(sign, gain, exit_time, offset=0.0):
    """A run whose first stage grows linearly after SAE and whose SO leaves reset at exit_time."""
    sae_time = 1.0e-9
    signal = 5e-3 * sign
    first = (gain * signal + offset) * numpy.clip(TIME - sae_time, 0, None) / (exit_time - sae_time)
    rail = numpy.full_like(TIME, VDD)
    so = _ramp(TIME, exit_time - 0.1e-9, exit_time + 0.1e-9, 0.0, 0.2 * VDD)
    return {"time": TIME, "v(sae)": _ramp(TIME, 0.95e-9, 1.05e-9, 0.0, VDD),
            "v(so)": so if sign > 0 else numpy.zeros_like(TIME), "v(sob)": so if sign < 0 else numpy.zeros_like(TIME),
            "v(xsa.di)": rail - first / 2, "v(xsa.dib)": rail + first / 2,
            "v(dl)": rail + signal / 2, "v(dlb)": rail - signal / 2}


def test_first_stage_gain_at_reset_exit():
    plus, minus = _amplifier_run(1, 4.0, 2.0e-9, 2e-3), _amplifier_run(-1, 4.0, 2.0e-9, 2e-3)
    assert sens.first_stage_gain(plus, minus, VDD) == pytest.approx(4.0, rel=1e-3)
    assert sens.first_stage_gain(minus, plus, VDD) == pytest.approx(4.0, rel=1e-3)


def test_first_stage_gain_is_read_when_the_latch_leaves_reset():
    # First stage still growing after the exit: a later reading gives more.
    plus, minus = _amplifier_run(1, 3.0, 1.6e-9), _amplifier_run(-1, 3.0, 1.6e-9)
    assert sens.first_stage_gain(plus, minus, VDD) == pytest.approx(3.0, rel=1e-3)


def test_first_stage_gain_without_a_vector_fails():
    plus, minus = _amplifier_run(1, 4.0, 2.0e-9), _amplifier_run(-1, 4.0, 2.0e-9)
    del minus["v(xsa.dib)"]
    with pytest.raises(waveform.WaveformError):
        sens.first_stage_gain(plus, minus, VDD)


def _rising_gain(sign, peak_gain, peak_time):
    """A first stage alone whose gain rises to peak_gain at peak_time and falls back to zero at 3 ns."""
    run = _amplifier_run(sign, 1.0, 2.0e-9)
    signal = 5e-3 * sign
    gain = numpy.interp(TIME, [1.0e-9, peak_time, 3.0e-9], [0.0, peak_gain, 0.0])
    run["v(xsa.di)"] = VDD - gain * signal / 2
    run["v(xsa.dib)"] = VDD + gain * signal / 2
    return run


@pytest.mark.parametrize("peak", [2.7, 5.4])
def test_first_stage_peak_is_the_highest_gain_after_sae(peak):
    plus, minus = _rising_gain(1, peak, 1.5e-9), _rising_gain(-1, peak, 1.5e-9)
    assert sens.first_stage_peak(plus, minus, VDD) == pytest.approx(peak, rel=1e-3)
    assert sens.first_stage_peak(minus, plus, VDD) == pytest.approx(peak, rel=1e-3)


def test_first_stage_peak_ignores_the_time_before_sae():
    plus, minus = _rising_gain(1, 3.0, 1.5e-9), _rising_gain(-1, 3.0, 1.5e-9)
    plus["v(xsa.dib)"] = plus["v(xsa.dib)"] + numpy.where(TIME < 0.9e-9, 0.5, 0.0)
    assert sens.first_stage_peak(plus, minus, VDD) == pytest.approx(3.0, rel=1e-3)


def test_first_stage_peak_with_equal_inputs_fails():
    plus = _rising_gain(1, 3.0, 1.5e-9)
    with pytest.raises(waveform.WaveformError):
        sens.first_stage_peak(plus, plus, VDD)


def test_second_stage_tail_is_the_one_pmos_on_sae_n(tmp_path):
    circuits = _kit_and_cells()
    tail = sens.second_stage_tail(circuits)
    assert tail.kind == "pmos" and tail.gate.lower() == "sae_n"
    doubled = tmp_path / "doubled.sp"
    doubled.write_text(".subckt sense_amp DL DLB SAE SAE_N SO SOB VDD VSS\n"
                       "XMPT TOP SAE_N VDD VDD sg13_lv_pmos w=1u l=0.3u\n"
                       "XMPU TOP SAE_N VDD VDD sg13_lv_pmos w=1u l=0.3u\n.ends sense_amp\n")
    with pytest.raises(sens.SensError):
        sens.second_stage_tail(circuits | netlist.read(doubled))


def test_first_and_second_stage_devices_by_their_channels():
    circuits = _kit_and_cells()
    assert sens.stage_of("xsa.xmn1", circuits) == "stage1"
    assert sens.stage_of("xsa.xmnt2", circuits) == "stage1"
    assert sens.stage_of("xsa.xmpr2", circuits) == "stage1"
    assert sens.stage_of("xsa.xmn5", circuits) == "stage2"
    assert sens.stage_of("xsa.xmp3", circuits) == "stage2"
    assert sens.stage_of("xol.xmps1", circuits) == "latch"


# --------------------------------------------------------------------------
# Devices on the window's path
# --------------------------------------------------------------------------

def _kit_and_cells():
    stdcells = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    circuits = netlist.read(stdcells)
    for path in sorted((ROOT / "cells").glob("*.sp")) + [ROOT / "top" / "replica_column.sp"]:
        circuits |= netlist.read(path)
    return circuits


def _sequencer():
    return _kit_and_cells() | netlist.read(ROOT / "build" / "seq.spice")


def test_window_cells_of_the_sequencer():
    drivers = sens.sequencer_cells(_sequencer())
    cells = dict(sens.window_cells(drivers, "wl[0]", "tstart", "tdone"))
    by_output = {net: instance for net, (instance, _, _, _) in drivers.items()}
    assert cells[by_output["wl[0]"]] == cells[by_output["tstart"]] == "sg13g2_nor2_2"
    assert sorted(cells.values()) == sorted(["sg13g2_nor2_2", "sg13g2_nor2_2", "sg13g2_nand3_1", "sg13g2_nand3_1",
                                             "sg13g2_nand2_2", "sg13g2_inv_4", "sg13g2_inv_1"])


def _made_up(*cells):
    return {output: (name, "sg13g2_inv_1", inputs, {}) for name, output, inputs in cells}


def test_window_cells_drop_what_starts_both_edges_alike():
    # clock -> shared -> (wordline gate, start gate); TDONE clears the enable
    drivers = _made_up(("xshared", "phase", ["clk"]), ("xenable", "enable", ["phase", "tdone_n"]),
                       ("xclear", "tdone_n", ["tdone"]), ("xword", "wl", ["enable", "row"]),
                       ("xstart", "tstart", ["enable"]), ("xrow", "row", []))
    assert [name for name, _ in sens.window_cells(drivers, "wl", "tstart", "tdone")] == \
        ["xclear", "xenable", "xstart", "xword"]


def test_window_cells_keep_a_cell_on_one_path_only_in_both_orders():
    drivers = _made_up(("xa", "wl", ["mid"]), ("xb", "mid", ["clk"]), ("xc", "tstart", ["clk"]))
    assert [name for name, _ in sens.window_cells(drivers, "wl", "tstart", "tdone")] == ["xa", "xb", "xc"]
    assert [name for name, _ in sens.window_cells(drivers, "tstart", "wl", "tdone")] == ["xa", "xb", "xc"]


def test_window_cells_fail_on_an_undriven_end():
    with pytest.raises(sens.SensError, match="drives"):
        sens.window_cells(_made_up(("xa", "wl", ["clk"])), "wl", "tstart", "tdone")


def test_sequencer_cells_fail_on_a_wrong_instance(tmp_path):
    kit = _kit_and_cells()
    (tmp_path / "seq.spice").write_text(".subckt seq A Y VDD VSS\nX1 Y A VDD sg13g2_inv_1\n.ends\n")
    with pytest.raises(sens.SensError, match="ports"):
        sens.sequencer_cells(kit | netlist.read(tmp_path / "seq.spice"))
    (tmp_path / "seq.spice").write_text(".subckt seq A Y VDD VSS\nX1 Y A VDD VSS inverter\n.ends\n")
    with pytest.raises(sens.SensError, match="kit cell"):
        sens.sequencer_cells(kit | netlist.read(tmp_path / "seq.spice"))


def test_registers_end_the_trace():
    models = [(model, inputs) for _, model, inputs, _ in sens.sequencer_cells(_sequencer()).values()]
    assert any(model == "sg13g2_dllr_1" for model, _ in models)
    assert all(not inputs for model, inputs in models if model in ("sg13g2_dfrbpq_1", "sg13g2_dllr_1"))
    assert all(inputs for model, inputs in models if model == "sg13g2_dlygate4sd1_1")


TINY = """.subckt seq CLK TDONE WL[0] TSTART PRE_N VDD VSS
Xlatch row n1 CLK VDD VSS sg13g2_dlhq_1
Xread phase CLK row VDD VSS sg13g2_and2_1
Xpre PRE_N phase VDD VSS sg13g2_buf_8
Xword WL[0] phase TDONE VDD VSS sg13g2_nor2_1
Xstart TSTART phase TDONE VDD VSS sg13g2_nor2_1
Xother spare TDONE phase VDD VSS sg13g2_nor2_1
Xfar n1 spare VDD VSS sg13g2_inv_1
CW0 TDONE VSS 2.5f
CW1 phase VSS 1f
CW2 n1 VSS 7f
.ends
"""


def test_sequencer_tail_keeps_the_cones_and_loads_the_rest(tmp_path):
    (tmp_path / "seq.spice").write_text(TINY)
    circuits = _kit_and_cells() | netlist.read(tmp_path / "seq.spice")
    wires = sens.sequencer_wires(tmp_path / "seq.spice")
    assert wires == pytest.approx({"tdone": 2.5e-15, "phase": 1e-15, "n1": 7e-15})
    lines = sens.sequencer_tail(circuits, wires)
    assert lines[0] == ".subckt seq_tail WL0 TSTART PRE_N TDONE CLK HELD VDD VSS"
    kept = {line.split()[0] for line in lines if line.startswith("X") and not line.startswith("XLOAD")}
    assert kept == {"Xread", "Xpre", "Xword", "Xstart"}
    assert "Xread phase CLK HELD VDD VSS sg13g2_and2_1" in lines
    # the spare NOR2 loads TDONE and the read phase, and the latch CLK, with their gates alone
    loads = [line.split() for line in lines if line.startswith("XLOAD")]
    assert {(words[2], words[5]) for words in loads} == {(net, f"sg13_lv_{kind}") for net in ("TDONE", "phase", "CLK")
                                                          for kind in ("nmos", "pmos")}
    capacitors = [line.split() for line in lines if line.startswith("CWIRE")]
    assert sorted((words[1], float(words[3])) for words in capacitors) == [("TDONE", 2.5e-15), ("phase", 1e-15)]


def test_sequencer_tail_fails_on_a_floating_input(tmp_path):
    (tmp_path / "seq.spice").write_text(TINY.replace("Xread phase CLK row", "Xread phase floating row"))
    circuits = _kit_and_cells() | netlist.read(tmp_path / "seq.spice")
    with pytest.raises(sens.SensError, match="floating"):
        sens.sequencer_tail(circuits, {})


def test_wire_not_to_ground_fails(tmp_path):
    (tmp_path / "seq.spice").write_text(TINY.replace("CW0 TDONE VSS 2.5f", "CW0 TDONE VDD 2.5f"))
    with pytest.raises(sens.SensError, match="VSS"):
        sens.sequencer_wires(tmp_path / "seq.spice")


def test_timer_devices_set_the_window_and_sae():
    circuits = _sequencer()
    devices = sens.timer_devices(circuits)
    timer = [device for path, device in devices if path == "xtim"]
    channels = [{device.drain.lower(), device.source.lower()} for device in timer]
    assert any("tdone" in channel for channel in channels)
    assert any("sae" in channel for channel in channels)
    assert not any(channel & {"iso", "sae_n"} for channel in channels)
    replica = [path for path, _ in devices if path.startswith("xrep.")]
    assert replica and all(path.startswith("xrep.") for path in replica)
    kit = {path for path, _ in devices if not path.startswith(("xtim", "xrep."))}
    assert kit == {f"xseq.{name}" for name, _ in sens.window_cells(sens.sequencer_cells(circuits), "wl[0]", "tstart", "tdone")}


def test_stop_after_takes_the_later_moment():
    session = sens.Session(Path("."), "probe", [])
    sens.stop_after(session, ["a", "b"], 1e-10)
    assert session.control[-2] == "let tend = (a ge b) * a + (a lt b) * b + 1.000e-10"
    assert session.control[-1] == 'set tstop = "$&tend"'
    with pytest.raises(ValueError):
        sens.stop_after(session, [], 1e-10)


# --------------------------------------------------------------------------
# Sensitivities from a session's results
# --------------------------------------------------------------------------

TABLE = [("xa.m1.delvto", "@n.xa.m1.nsg13_lv_nmos", "delvto", 0.01, 0.1), ("xa.m2.w", "@n.xa.m2.nsg13_lv_nmos", "w", 4e-9, 1.0)]


def _results(**changes):
    results = {"d:nominal": 1.0, "d:xa.m1.delvto": 1.002, "d:xa.m2.w": 0.999,
               "moved:xa.m1.delvto:0.1": 0.001, "moved:xa.m2.w:1": 4e-9}
    results.update(changes)
    return results


def test_sensitivity_is_change_over_the_move():
    terms = sens.sensitivities("d", "delay", 1.0, _results(), TABLE)
    assert [(term.device, term.parameter) for term in terms] == [("xa.m1", "delvto"), ("xa.m2", "w")]
    assert terms[0].sensitivity == pytest.approx(2.0)
    assert terms[1].sensitivity == pytest.approx(-0.25e6)
    assert terms[0].contribution == pytest.approx(0.02)
    scaled = sens.sensitivities("d", "offset", 1.0, _results(), TABLE, scale=-0.5)
    assert scaled[0].sensitivity == pytest.approx(-1.0)


def test_sensitivity_takes_the_move_that_was_read_back():
    terms = sens.sensitivities("d", "delay", 1.0, _results(**{"moved:xa.m1.delvto:0.1": 0.00104}), TABLE)
    assert terms[0].sensitivity == pytest.approx(0.002 / 0.00104)


@pytest.mark.parametrize("changes", [{"moved:xa.m2.w:1": 8e-9}, {"moved:xa.m2.w:1": 0.0}, {"moved:xa.m1.delvto:0.1": 0.01},
                                     {"moved:xa.m1.delvto:0.1": -0.001}])
def test_parameter_that_did_not_move_as_asked_fails(changes):
    with pytest.raises(sens.SensError, match="moved"):
        sens.sensitivities("d", "delay", 1.0, _results(**changes), TABLE)


def test_missing_result_or_move_fails():
    results = _results()
    del results["moved:xa.m2.w:1"]
    with pytest.raises(sens.SensError):
        sens.sensitivities("d", "delay", 1.0, results, TABLE)
    results = _results()
    del results["d:xa.m1.delvto"]
    with pytest.raises(sens.SensError, match="no result"):
        sens.sensitivities("d", "delay", 1.0, results, TABLE)


def test_alter_loop_reports_each_move_under_the_key_that_sensitivities_reads():
    session = sens.Session(Path("."), "probe", [])
    sens.alter_loop(session, TABLE, lambda run, label: run.add(f"* measure {label}"))
    assert 'echo "SENS moved:xa.m1.delvto:0.1 $&moved"' in session.control
    assert 'echo "SENS moved:xa.m2.w:1 $&moved"' in session.control
    first = session.control.index("alter @n.xa.m1.nsg13_lv_nmos[delvto] = $&pv")
    assert session.control[first + 3] == "* measure xa.m1.delvto"
    assert session.control[first + 4] == "alter @n.xa.m1.nsg13_lv_nmos[delvto] = $&p0"
    assert "let pv = p0 + 1.000000e-03" in session.control


# --------------------------------------------------------------------------
# Runs that stop early
# --------------------------------------------------------------------------

def test_failed_runs_are_those_short_of_their_stop_or_unreported():
    results = {"end:q:a": 1.0e-9, "end:q:b": 0.5e-9, "end:q:c": 0.9995e-9}
    assert sens.failed_runs(results, ["q:a", "q:b", "q:c", "q:d"], 1.0e-9) == ["q:b", "q:d"]


def test_check_ends_fails_on_a_short_run_and_on_no_stop():
    good = {"stop:window:first": 8e-9, "end:window:first": 8e-9, "stop:window:x": 2e-9, "end:window:x": 2e-9}
    sens.check_ends(good, "window")
    with pytest.raises(sens.SensError):
        sens.check_ends(good | {"end:window:x": 1e-9}, "window")
    with pytest.raises(sens.SensError):
        sens.check_ends({"end:window:first": 8e-9}, "window")
