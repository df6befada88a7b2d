# ==========================================================================
# sens.py  mismatch sensitivities and sensing-margin Cpk
# ==========================================================================

import os
import subprocess
import sys
from pathlib import Path

from trasens import estimator, netlist
from trasens.waveform import WaveformError, crossings, first_crossing, read_wrdata, split_at, vector

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
TCQ_LIMIT_NS = 3.5
PERIOD_NS = 10.0

# Fraction of a sigma that each parameter is moved by. The amplifier's
# output at the fixed time is exponential in its input, so it is moved by a
# tenth to stay linear; delays and splits are linear well past one sigma.
STEP = {"amp": 0.1, "timer": 1.0, "cell": 1.0}

FIRST_STAGE_NODES = {"tail", "di", "dib"}


class SensError(RuntimeError):
    """A simulation that failed, or a result that is missing."""


# --------------------------------------------------------------------------
# Running ngspice
# --------------------------------------------------------------------------

class Session:
    """One ngspice deck: the sign-off header, the netlist, a circuit and a control script."""

    def __init__(self, folder, name, circuit):
        self.folder, self.name, self.circuit = folder, name, circuit
        self.control = ["set num_threads=1"]
        self.count = 0

    def add(self, *lines):
        self.control.extend(lines)

    def report(self, label, vector_name):
        self.add(f'echo "SENS {label} $&{vector_name}"')

    def run(self, minutes=20):
        header = os.environ["SIGNOFF_HEADER"]
        cells = os.environ["SIGNOFF_NETLIST"]
        stdcells = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
        deck = self.folder / f"{self.name}.sp"
        deck.write_text("\n".join([
            f"* sensitivity session {self.name}",
            f'.include "{header}"',
            f'.include "{cells}"',
            f'.include "{stdcells}"',
            *self.circuit,
            ".control", *self.control, "quit", ".endc", ".end", ""]))
        log = self.folder / f"{self.name}.log"
        with log.open("w") as handle:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=handle, stderr=subprocess.STDOUT,
                                  timeout=minutes * 60)
        text = log.read_text(errors="replace")
        if done.returncode != 0:
            raise SensError(f"ngspice exited with {done.returncode} on {deck}; see {log}")
        results = {}
        for line in text.split("\n"):
            if line.startswith("SENS "):
                words = line.split()
                if len(words) != 3:
                    raise SensError(f"{log}: no value for {words[1] if len(words) > 1 else '?'}")
                try:
                    results[words[1]] = float(words[2])
                except ValueError:
                    raise SensError(f"{log}: {line!r} holds no number") from None
        return results


def instance_devices(circuits, top, path, keep=None):
    """(instance path, device) of every kit MOS below a subcircuit instance."""
    found = []
    for device in netlist.subcircuit(circuits, top).devices:
        if keep is None or keep(device):
            found.append((path, device))
    return found


def perturbations(devices, constants, step):
    """(label, device path, parameter, sigma, fraction of sigma moved) for every device and parameter."""
    table = []
    for path, device in devices:
        for parameter, sigma in netlist.sigmas(device, constants).items():
            label = f"{path}.{device.name}.{parameter}".lower()
            table.append((label, netlist.instance_path(path, device), parameter, sigma, step))
    return table


def alter_loop(session, table, measure):
    """Move each parameter, run the measure, and put the parameter back."""
    for label, device, parameter, sigma, step in table:
        target = f"{device}[{parameter}]"
        session.add(f"let p0 = {target}")
        session.add(f"let pv = p0 + {sigma * step:.6e}")
        session.add(f"alter {target} = $&pv")
        measure(session, label)
        session.add(f"alter {target} = $&p0")


def sensitivities(prefix, figure, baseline, results, table, scale=1.0):
    """Terms of one figure: (perturbed - baseline) over the parameter step, times scale."""
    terms = []
    for label, _, parameter, sigma, step in table:
        key = f"{prefix}:{label}"
        if key not in results:
            raise SensError(f"no result for {key}")
        slope = (results[key] - baseline) / (sigma * step) * scale
        terms.append(estimator.Term(figure, label.rsplit(".", 1)[0], parameter, sigma, slope))
    return terms


# --------------------------------------------------------------------------
# Whole read path, nominal
# --------------------------------------------------------------------------

def read_path(folder, vdd):
    """Clock to WL, clock to DOUT, and split and slope at SAE of a read after opposite data."""
    session = Session(folder, "read", [f'.include "{BENCHES / "read_path.inc"}"', f'.include "{BENCHES / "sens_stimulus.inc"}"',
                                       ".param pattern=0", ".tran 10p {tstop}"])
    session.add("save v(clk_in) v(dout) v(xtop.wl0) v(xtop.xcore.sae) v(xtop.xcore.xslice.dl) v(xtop.xcore.xslice.dlb)",
                "run", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                "wrdata read.dat v(clk_in) v(dout) v(xtop.wl0) v(xtop.xcore.sae) v(xtop.xcore.xslice.dl) v(xtop.xcore.xslice.dlb)")
    session.run()
    data = read_wrdata(folder / "read.dat")
    return judge_read(data, vdd)


def judge_read(data, vdd):
    """Figures of the measured read, the second one of the run."""
    time = vector(data, "time")
    edges = crossings(time, vector(data, "v(clk_in)"), vdd / 2, "rise")
    if len(edges) < 2:
        raise WaveformError("fewer than two clock edges")
    edge, period = edges[1], PERIOD_NS * 1e-9
    sae = first_crossing(time, vector(data, "v(xtop.xcore.sae)"), vdd / 2, "rise", edge, edge + period)
    wordline = first_crossing(time, vector(data, "v(xtop.wl0)"), vdd / 2, "rise", edge, edge + period)
    dout = first_crossing(time, vector(data, "v(dout)"), vdd / 2, "either", edge, edge + period)
    split, slope = split_at(time, vector(data, "v(xtop.xcore.xslice.dl)"), vector(data, "v(xtop.xcore.xslice.dlb)"), sae, 60e-12)
    return {"clk_wl_ns": (wordline - edge) * 1e9, "tcq_ns": (dout - edge) * 1e9, "wl_sae_ns": (sae - wordline) * 1e9,
            "split_v": abs(split), "slope_v_s": abs(slope)}


# --------------------------------------------------------------------------
# Blocks
# --------------------------------------------------------------------------

def cell_block(folder, circuits, constants, vdd):
    """Split at SAE against the read cell's six devices."""
    column = netlist.subcircuit(circuits, "column")
    read_cell = next(name for name, nodes, model in column.instances if model.lower() == "bitcell" and "WL0" in nodes)
    devices = instance_devices(circuits, "bitcell", f"xcore.xslice.xcol0.{read_cell}")
    table = perturbations(devices, constants, STEP["cell"])
    session = Session(folder, "cell", [f'.include "{BENCHES / "sens" / "cell.inc"}"', ".tran 50p 13n"])
    session.add("save v(xcore.sae) v(xcore.xslice.dl) v(xcore.xslice.dlb)")

    def measure(run, label):
        run.add("tran 50p 13n",
                f"meas tran tsae when v(xcore.sae)={vdd / 2:.4f} rise=2",
                "meas tran vdl find v(xcore.xslice.dl) at=$&tsae",
                "meas tran vdlb find v(xcore.xslice.dlb) at=$&tsae",
                "let split = vdl - vdlb")
        run.report(f"split:{label}", "split")
        run.add("destroy all")

    measure(session, "nominal")
    alter_loop(session, table, measure)
    results = session.run()
    if "split:nominal" not in results:
        raise SensError("the cell session gave no nominal split")
    return sensitivities("split", "split", results["split:nominal"], results, table), results["split:nominal"]


def timer_block(folder, circuits, constants, vdd):
    """TSTART to SAE against the active replica cells and the timer devices that lie before SAE.

    A timer device counts when its channel touches SAE, RWL or a node whose
    voltage steers one of them, so the done flag and SAE_N drive are left out.
    """
    replica = netlist.subcircuit(circuits, "replica_column")
    cell = netlist.subcircuit(circuits, "replica_cell")
    bitline, wordline = cell.ports[0], cell.ports[1]
    path_nodes = {bitline.lower()}
    chosen = set()
    for _ in range(3):
        for device in cell.devices:
            ends = {device.drain.lower(), device.source.lower()}
            if ends & path_nodes and device.gate.lower() != "vss":
                chosen.add(device.name)
                path_nodes |= ends - {"vdd", "vss"}
    active = [name for name, nodes, model in replica.instances
              if model.lower() == "replica_cell" and nodes[cell.ports.index(wordline)].lower() == "rwl"]
    if not active:
        raise SensError("no replica cell is on RWL")
    timer = netlist.subcircuit(circuits, "timer")
    upstream = {"sae", "rwl"}
    for _ in range(len(timer.devices)):
        for device in timer.devices:
            if {device.drain.lower(), device.source.lower()} & upstream and device.gate.lower() not in ("vdd", "vss", "tstart"):
                upstream.add(device.gate.lower())
    devices = instance_devices(circuits, "timer", "xtim",
                               lambda device: bool({device.drain.lower(), device.source.lower()} & upstream))
    for name in active:
        devices += instance_devices(circuits, "replica_cell", f"xrep.{name}", lambda device: device.name in chosen)
    table = perturbations(devices, constants, STEP["timer"])
    session = Session(folder, "timer", [f'.include "{BENCHES / "sens" / "timer.inc"}"', ".tran 5p 4n"])
    session.add("save v(tstart) v(sae)")

    def measure(run, label):
        run.add("tran 5p 4n",
                f"meas tran tsae trig v(tstart) val={vdd / 2:.4f} rise=1 targ v(sae) val={vdd / 2:.4f} rise=1")
        run.report(f"delay:{label}", "tsae")
        run.add("destroy all")

    measure(session, "nominal")
    alter_loop(session, table, measure)
    results = session.run()
    if "delay:nominal" not in results:
        raise SensError("the timer session gave no nominal delay")
    return sensitivities("delay", "timer_delay", results["delay:nominal"], results, table), results["delay:nominal"]


def amp_block(folder, circuits, constants, vdd, split):
    """Input-referred offset and SAE to DOUT delay against the amplifier's and latch's devices.

    The offset is read from SO minus SOB at a fixed time early in
    regeneration, so the second stage's devices count, and is referred to
    the input by the same quantity's gain from the input.
    """
    circuit = [f'.include "{BENCHES / "amp_fixture.inc"}"', ".tran 5p 3n"]
    probe = 0.2e-3

    def set_input(run, difference):
        high, low = vdd, vdd - abs(difference)
        run.add(f"alter vbl dc = {high if difference >= 0 else low:.6f}", f"alter vblb dc = {low if difference >= 0 else high:.6f}")

    # fixed time, from the response to a small input
    first = Session(folder, "amp_gain", circuit)
    first.add("save v(so) v(sob) v(sae) v(dout)")
    for label, difference in (("zero", 0.0), ("probe", probe)):
        set_input(first, difference)
        first.add("tran 5p 3n", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                  f"wrdata amp_{label}.dat v(so) v(sob) v(sae)", "destroy all")
    first.run()
    zero, moved = read_wrdata(folder / "amp_zero.dat"), read_wrdata(folder / "amp_probe.dat")
    time = vector(zero, "time")
    change = (vector(moved, "v(so)") - vector(moved, "v(sob)")) - (vector(zero, "v(so)") - vector(zero, "v(sob)"))
    start = first_crossing(time, vector(zero, "v(sae)"), vdd / 2, "rise")
    fixed = first_crossing(time, abs(change), 0.02 * vdd, "rise", start)

    devices = instance_devices(circuits, "sense_amp", "xsa") + instance_devices(circuits, "outlatch", "xol")
    table = perturbations(devices, constants, STEP["amp"])
    session = Session(folder, "amp", circuit)
    session.add("save v(so) v(sob) v(sae) v(dout)")

    # each run stops soon after what it measures
    until = fixed + 50e-12

    def offset_run(run, label, difference):
        set_input(run, difference)
        run.add(f"tran 5p {until:.4e}", f"meas tran vso find v(so) at={fixed:.6e}", f"meas tran vsob find v(sob) at={fixed:.6e}",
                "let q = vso - vsob")
        run.report(f"q:{label}", "q")
        run.add("destroy all")

    def measure(run, label):
        offset_run(run, label, 0.0)
        set_input(run, split)
        run.add(f"tran 10p {start + 2e-9:.4e}",
                f"meas tran tdout trig v(sae) val={vdd / 2:.4f} rise=1 targ v(dout) val={vdd / 2:.4f} rise=1")
        run.report(f"delay:{label}", "tdout")
        run.add("destroy all")

    measure(session, "nominal")
    offset_run(session, "probe", probe)
    alter_loop(session, table, measure)
    results = session.run()
    for key in ("q:nominal", "q:probe", "delay:nominal"):
        if key not in results:
            raise SensError(f"the amplifier session gave no {key}")
    gain = (results["q:probe"] - results["q:nominal"]) / probe
    if gain == 0:
        raise SensError("the amplifier shows no gain at the fixed time")
    # An input offset that raises SO acts like a positive input; the offset is its negative.
    offset = sensitivities("q", "offset", results["q:nominal"], results, table, scale=-1.0 / gain)
    delay = sensitivities("delay", "amp_delay", results["delay:nominal"], results, table)
    return offset + delay, -results["q:nominal"] / gain, results["delay:nominal"], fixed - start


# --------------------------------------------------------------------------
# Estimate
# --------------------------------------------------------------------------

def stage_of(device_label, circuits):
    """first or second stage of an amplifier device, by its nodes."""
    name = device_label.rsplit(".", 1)[-1]
    for device in netlist.subcircuit(circuits, "sense_amp").devices:
        if device.name.lower() == name:
            nodes = {device.drain.lower(), device.source.lower()}
            if nodes & {"tail"} or (nodes & {"di", "dib"} and device.gate.lower() in ("sae", "dl", "dlb")):
                return "stage1"
            return "stage2"
    return "latch"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    circuits = netlist.read(os.environ["SIGNOFF_NETLIST"])
    for level in ("column.sp", "replica_column.sp"):
        circuits |= netlist.read(ROOT / "top" / level)
    constants = netlist.mismatch_constants(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"))

    read = read_path(folder, vdd)
    cell_terms, cell_split = cell_block(folder, circuits, constants, vdd)
    timer_terms, timer_delay = timer_block(folder, circuits, constants, vdd)
    amp_terms, offset_mean, amp_delay, fixed_after_sae = amp_block(folder, circuits, constants, vdd, read["split_v"])

    terms = cell_terms + timer_terms + amp_terms
    estimator.write_sensitivities(folder / "sensitivities.csv", terms)
    nominal = {**read, "cell_split_v": cell_split, "timer_delay_s": timer_delay, "offset_mean_v": offset_mean,
               "amp_delay_s": amp_delay, "fixed_after_sae_s": fixed_after_sae}
    estimator.write_nominal(folder / "nominal.csv", nominal)
    report(estimator.read_sensitivities(folder / "sensitivities.csv"), estimator.read_nominal(folder / "nominal.csv"), circuits)


def report(terms, nominal, circuits):
    sigma_os = estimator.sigma(terms, "offset")
    sigma_t = estimator.sigma(terms, "timer_delay")
    sigma_cell = estimator.sigma(terms, "split")
    slope, split = nominal["slope_v_s"], nominal["split_v"]
    sigma_margin = estimator.margin_sigma(sigma_os, slope, sigma_t, sigma_cell)
    cp_margin, cpk_margin = estimator.margin_capability(split, nominal["offset_mean_v"], sigma_margin)
    sigma_tcq = estimator.root_sum_square(sigma_t, estimator.sigma(terms, "amp_delay"))
    cpk_tcq = estimator.clock_to_data_capability(nominal["tcq_ns"] * 1e-9, sigma_tcq, TCQ_LIMIT_NS * 1e-9)
    cpk_global, limiting = estimator.global_cpk({"margin": cpk_margin, "tcq": cpk_tcq})

    offset = [term for term in terms if term.figure == "offset"]
    by_parameter = dict(estimator.components(offset, "offset", by="parameter"))
    stages = {}
    for term in offset:
        stage = stage_of(term.device, circuits)
        stages[stage] = stages.get(stage, 0.0) + term.contribution ** 2

    figures = {
        "sigma_os_mv": sigma_os * 1e3,
        "sigma_os_vt_mv": by_parameter.get("delvto", 0.0) * 1e3,
        "sigma_os_beta_mv": by_parameter.get("factuo", 0.0) * 1e3,
        "sigma_os_dl_mv": by_parameter.get("l", 0.0) * 1e3,
        "sigma_os_dw_mv": by_parameter.get("w", 0.0) * 1e3,
        "sigma_os_stage1_mv": stages.get("stage1", 0.0) ** 0.5 * 1e3,
        "sigma_os_stage2_mv": stages.get("stage2", 0.0) ** 0.5 * 1e3,
        "sigma_os_latch_mv": stages.get("latch", 0.0) ** 0.5 * 1e3,
        "offset_mean_mv": nominal["offset_mean_v"] * 1e3,
        "split_mv": split * 1e3,
        "slope_mv_ns": slope * 1e-6,
        "sigma_t_ps": sigma_t * 1e12,
        "s_sigma_t_mv": slope * sigma_t * 1e3,
        "sigma_cell_mv": sigma_cell * 1e3,
        "sigma_margin_mv": sigma_margin * 1e3,
        "cp_margin": cp_margin,
        "cpk_margin": cpk_margin,
        "tcq_nominal_ns": nominal["tcq_ns"],
        "clk_wl_ns": nominal["clk_wl_ns"],
        "wl_sae_ns": nominal["wl_sae_ns"],
        "sigma_tcq_ps": sigma_tcq * 1e12,
        "cpk_tcq": cpk_tcq,
        "cpk_global": cpk_global,
        "fail_per_read": estimator.failure_rate(cpk_global),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"limiting figure: {limiting}")
    for device, share in estimator.components(offset, "offset")[:6]:
        print(f"offset share of {device}: {share * 1e3:.3f} mV")


if __name__ == "__main__":
    try:
        main()
    except (SensError, WaveformError, netlist.NetlistError, estimator.TableError, KeyError, subprocess.TimeoutExpired) as error:
        sys.exit(f"sens: {error}")
