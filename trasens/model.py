# ==========================================================================
# model.py  error model bench against the whole read
# ==========================================================================
"""Block runs for the error model, and one whole read to compare it with.

The sigmas come from shortened sensitivity runs, which move the threshold
(delvto) alone and only on the devices that carry a figure:

- offset: the amplifier's own devices, without the output latch,
- window: the timer's and replica cells' devices, without the sequencer's
  kit cells,
- cell: the access device and pull-down on the falling bitline.

At tt in run K these gave sigma_os 4.41 mV, sigma_t 3.75 ps and
sigma_cell 42.2 mV, against 4.76 mV, 7.01 ps and 45.1 mV from every
parameter of every device in the sensitivity bench, so the model's
sigma_total (43.1 mV) reads 4.3 mV (9%) below the sensitivity bench's
margin sigma (47.4 mV) there.
"""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from trasens import estimator, failrate, netlist, sens
from trasens.sens import BENCHES, SensError, Session
from trasens.waveform import WaveformError, crossings, first_crossing, read_wrdata, vector, wordline_window
from trasens.waveform import split_at_window_end, value_at

PARAMETERS = ("delvto",)
NOISE_FLOOR_HZ = 1e5
NOISE_CEILING_HZ = 1e11

# The measured read's clock edge is at 20 ns. Its wordline has fallen by
# 22 ns at ss_cold, so the run stops at 23 ns.
READ_STOP_NS = 23.0


# --------------------------------------------------------------------------
# Whole read
# --------------------------------------------------------------------------

def whole_read(folder, vdd):
    """Split and window of the second read of the sensitivity stimulus, whole circuit."""
    vectors = "v(clk_in) v(xtop.wl0) v(xtop.xcore.xslice.bl0) v(xtop.xcore.xslice.blb0)"
    session = Session(folder, "read", [f'.include "{BENCHES / "read_path.inc"}"', f'.include "{BENCHES / "sens_stimulus.inc"}"',
                                       ".param pattern=0", f".tran 10p {READ_STOP_NS}n"])
    session.add(f"save {vectors}", "run", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", f"wrdata read.dat {vectors}")
    session.run()
    data = read_wrdata(folder / "read.dat")
    time = vector(data, "time")
    edges = crossings(time, vector(data, "v(clk_in)"), vdd / 2, "rise")
    if len(edges) < 2:
        raise WaveformError("fewer than two clock edges in the whole read")
    return window_figures(data, "v(xtop.wl0)", "v(xtop.xcore.xslice.bl0)", "v(xtop.xcore.xslice.blb0)", vdd, edges[1])


def window_figures(data, wordline, high, low, vdd, start):
    """Split at the wordline's fall, slope before it, and the window between half-VDD crossings."""
    time = vector(data, "time")
    line = vector(data, wordline)
    read = split_at_window_end(time, line, vector(data, high), vector(data, low), vdd, sens.SLOPE_SPAN, start)
    rise, _, _ = wordline_window(time, line, vdd, start)
    fall = first_crossing(time, line, 0.5 * vdd, "fall", rise)
    # the split comes back positive, so the falling side is read apart
    falling = "bl" if value_at(time, vector(data, high) - vector(data, low), read["fall"]) < 0 else "blb"
    return {"split_v": read["split"], "edge_slope_v_s": read["slope"], "window_s": fall - rise, "falling": falling}


# --------------------------------------------------------------------------
# Column block
# --------------------------------------------------------------------------

def column_nominal(folder, vdd):
    """The column block's read of row 0 from restored bitlines, as the cell session runs it."""
    vectors = "v(wl0) v(xcore.xslice.bl0) v(xcore.xslice.blb0)"
    session = Session(folder, "column", [f'.include "{folder / sens.TAIL}"', f'.include "{BENCHES / "sens" / "cell.inc"}"',
                                         ".tran 10p 6n"])
    session.add(f"save {vectors}", "run", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", f"wrdata column.dat {vectors}")
    session.run()
    return window_figures(read_wrdata(folder / "column.dat"), "v(wl0)", "v(xcore.xslice.bl0)", "v(xcore.xslice.blb0)", vdd, 0.0)


def column_and_cell(folder, circuits, constants, vdd):
    """The column block's nominal read, then the cell session on the falling bitline's side."""
    column = column_nominal(folder, vdd)
    cell_terms, _ = sens.cell_block(folder, circuits, constants, vdd, PARAMETERS, read_side(circuits, column["falling"]))
    return column, cell_terms


def amplifier_and_noise(folder, circuits, constants, vdd):
    """The amplifier's offset session without the output latch, then its noise over the integration window.

    Without the delay runs, the amplifier block takes no split from the
    whole read.
    """
    amp_terms, amp_nominal = sens.amp_block(folder, circuits, constants, vdd, None, PARAMETERS, ("sense_amp",), delay=False)
    integration = amp_nominal["fixed_after_sae_s"]
    sigma_n, noise_di = amplifier_noise(folder, integration, vdd)
    return amp_terms, integration, sigma_n, noise_di


def read_side(circuits, falling):
    """Keep-filter for the bitcell's access device on the falling bitline and the pull-down in series with it."""
    cell = netlist.subcircuit(circuits, "bitcell")
    line = cell.ports[0 if falling == "bl" else 1].lower()
    access = [device for device in cell.devices if line in (device.drain.lower(), device.source.lower())]
    if len(access) != 1:
        raise SensError(f"{len(access)} bitcell devices touch {line}, expected one access device")
    storage = ({access[0].drain.lower(), access[0].source.lower()} - {line}).pop()
    pull_down = [device for device in cell.devices if device.kind == "nmos" and device is not access[0]
                 and storage in (device.drain.lower(), device.source.lower())]
    if len(pull_down) != 1:
        raise SensError(f"{len(pull_down)} NMOS pull-downs on {storage}, expected one")
    chosen = {access[0].name, pull_down[0].name}
    return lambda device: device.name in chosen


# --------------------------------------------------------------------------
# Amplifier noise
# --------------------------------------------------------------------------

def noise_circuit(vdd, load_length="1.2u"):
    """The amplifier alone, enabled, with its first stage held in saturation for .noise.

    The first stage integrates in the read and has no DC operating point, so
    a kit resistor from VDD holds each of DI and DIB near 1 V at tt, where the
    input pair is still saturated.
    KLU stops .noise, so the deck sets the sparse solver after the
    configuration's options.
    """
    lines = [".option sparse",
             f"VNDD vdd_noise 0 {vdd:.4f}",
             f"VNBL bl_noise 0 dc {vdd:.4f} ac 1",
             f"VNBLB blb_noise 0 dc {vdd:.4f}",
             f"VNSAE sae_noise 0 {vdd:.4f}",
             "VNSAEN sae_n_noise 0 0",
             "XNRBL bl_noise dl_noise 0 rppd w=0.5u l=2u",
             "XNRBLB blb_noise dlb_noise 0 rppd w=0.5u l=2u",
             "XNSA dl_noise dlb_noise sae_noise sae_n_noise so_noise sob_noise vdd_noise 0 sense_amp",
             f"XNRDI vdd_noise xnsa.di 0 rhigh w=0.5u l={load_length}",
             f"XNRDIB vdd_noise xnsa.dib 0 rhigh w=0.5u l={load_length}"]
    return lines


def amplifier_noise(folder, window, vdd):
    """Input-referred noise of the first stage over the integration window (V rms)."""
    session = Session(folder, "noise", noise_circuit(vdd))
    session.add("op")
    session.report("noise_di", "v(xnsa.di)")
    session.add(f"noise v(xnsa.dib,xnsa.di) vnbl dec 20 {NOISE_FLOOR_HZ:g} {NOISE_CEILING_HZ:g}",
                "setplot noise1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                "wrdata noise.dat inoise_spectrum")
    results = session.run()
    if "noise_di" not in results:
        raise SensError("the noise session gave no operating point")
    data = read_wrdata(folder / "noise.dat")
    return failrate.integrated_noise(vector(data, "frequency"), vector(data, "inoise_spectrum"), window), results["noise_di"]


# --------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    circuits = netlist.read(Path(os.environ["PDK_ROOT"], sens.STDCELLS)) | netlist.read(os.environ["SIGNOFF_NETLIST"])
    for level in ("column.sp", "replica_column.sp"):
        circuits |= netlist.read(sens.ROOT / "top" / level)
    constants = netlist.mismatch_constants(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"))

    sens.write_tail(folder, circuits)

    # Four chains of sessions side by side, each ngspice on one thread: the
    # whole read; the amplifier, then its noise; the column block's nominal
    # read, then the cell session; the timer session. Each session is its
    # own deck, so the figures are those of the sessions run one after
    # another.
    with ThreadPoolExecutor(max_workers=3) as pool:
        cell = pool.submit(column_and_cell, folder, circuits, constants, vdd)
        # timer block, without the sequencer's kit cells
        timer = pool.submit(sens.timer_block, folder, circuits, constants, vdd, PARAMETERS,
                            lambda path, device: path.startswith(("xtim", "xrep")))
        amplifier = pool.submit(amplifier_and_noise, folder, circuits, constants, vdd)
        read = whole_read(folder, vdd)
        column, cell_terms = cell.result()
        timer_terms, timer_window, _ = timer.result()
        amp_terms, integration, sigma_n, noise_di = amplifier.result()

    terms = cell_terms + timer_terms + amp_terms
    figures = {
        "slope_v_s": column["split_v"] / column["window_s"],
        "edge_slope_v_s": column["edge_slope_v_s"],
        "t_window_s": timer_window,
        "sigma_os_v": estimator.sigma(terms, "offset"),
        "sigma_t_s": estimator.sigma(terms, "window"),
        "sigma_cell_v": estimator.sigma(terms, "split"),
        "sigma_n_v": sigma_n,
    }
    model = failrate.predict(figures)
    printed = {
        "supply_v": vdd,
        "temp_c": float(os.environ["SIGNOFF_TEMP"]),
        "margin_err_pct": failrate.margin_error_pct(model["mu_split_v"], read["split_v"]),
        "fail_per_read": model["fail_per_read"],
        "mu_split_mv": model["mu_split_v"] * 1e3,
        "split_mv": read["split_v"] * 1e3,
        "sigma_total_mv": model["sigma_total_v"] * 1e3,
        "slope_mv_ns": figures["slope_v_s"] * 1e-6,
        "edge_slope_mv_ns": figures["edge_slope_v_s"] * 1e-6,
        "t_window_ns": timer_window * 1e9,
        "column_window_ns": column["window_s"] * 1e9,
        "column_split_mv": column["split_v"] * 1e3,
        "read_window_ns": read["window_s"] * 1e9,
        "read_edge_slope_mv_ns": read["edge_slope_v_s"] * 1e-6,
        "sigma_os_mv": figures["sigma_os_v"] * 1e3,
        "sigma_t_ps": figures["sigma_t_s"] * 1e12,
        "s_sigma_t_mv": figures["edge_slope_v_s"] * figures["sigma_t_s"] * 1e3,
        "sigma_cell_mv": figures["sigma_cell_v"] * 1e3,
        "sigma_n_mv": sigma_n * 1e3,
        "integration_ps": integration * 1e12,
        "noise_di_v": noise_di,
    }
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    print("note: sigma_n is an estimate from .noise at a held operating point, since ngspice has no periodic noise analysis")
    print(f"note: sigmas from threshold mismatch alone on {len(cell_terms)} cell, {len(timer_terms) // 2} timer and "
          f"{len(amp_terms)} amplifier devices")


if __name__ == "__main__":
    try:
        main()
    except (SensError, WaveformError, netlist.NetlistError, estimator.TableError, failrate.ModelError, KeyError,
            subprocess.TimeoutExpired) as error:
        sys.exit(f"model: {error}")
