# ==========================================================================
# sens.py  mismatch sensitivities and sensing-margin Cpk
# ==========================================================================

import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from trasens import estimator, netlist
from trasens.waveform import (WaveformError, crossings, differential_gain, first_crossing, read_wrdata, reset_exit,
                              split_at_window_end, value_at, vector)

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TCQ_LIMIT_NS = 3.5
PERIOD_NS = 10.0
SLOPE_SPAN = 60e-12

# Fraction of a sigma that each parameter is moved by. The amplifier's
# output at the fixed time is exponential in its input, so it is moved by a
# tenth to stay linear; delays and splits are linear well past one sigma,
# and a tenth of a sigma would move a delay by no more than the time steps do.
STEP = {"amp": 0.1, "amp_delay": 1.0, "timer": 1.0, "cell": 1.0}

# channel nodes of the first stage: its tail, the integrating nodes and
# their reset stack
FIRST_STAGE_NODES = {"tail", "foot", "di", "dib", "ra", "rb", "rc"}

# the second stage is switched off for the first stage's own gain by this
# much threshold on its clocked tail
STAGE2_OFF_V = 1.0

# a second-stage device's threshold is moved by this many of its sigmas for
# the direct offset search that checks its sensitivity
CHECK_SIGMAS = 3.0

KIT_OUTPUTS = ("Y", "X", "Q", "Q_N", "L_HI", "L_LO")
REGISTER_PINS = {"CLK", "GATE", "GATE_N"}

# input of the runs that read the first stage's gain
GAIN_INPUT = 5e-3

# the sequencer's cells that the cell and timer sessions simulate
TAIL = "seq_tail.spice"

# SAE and SAE_N of the amplifier's nominal run, for its offset and delay sessions
ENABLES = "amp_enables.inc"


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

    def run(self, minutes=40):
        header = os.environ["SIGNOFF_HEADER"]
        cells = os.environ["SIGNOFF_NETLIST"]
        deck = self.folder / f"{self.name}.sp"
        deck.write_text("\n".join([
            f"* sensitivity session {self.name}",
            f'.include "{header}"',
            f'.include "{cells}"',
            f'.include "{Path(os.environ["PDK_ROOT"], STDCELLS)}"',
            *self.circuit,
            ".control", *self.control, "quit", ".endc", ".end", ""]))
        log = self.folder / f"{self.name}.log"
        began = time.monotonic()
        with log.open("w") as handle:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=handle, stderr=subprocess.STDOUT,
                                  timeout=minutes * 60)
        print(f"session {self.name}: {self.control.count('destroy all')} runs in {time.monotonic() - began:.0f} s", file=sys.stderr)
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


def sequencer_cells(circuits, name="seq"):
    """{output net: (instance, model, input nets, pins)} of the sequencer's kit cells, registers with no inputs."""
    drivers = {}
    for instance, nodes, model in netlist.subcircuit(circuits, name).instances:
        if not model.startswith("sg13g2_"):
            raise SensError(f"{instance} of the sequencer is a {model}, not a kit cell")
        cell = netlist.subcircuit(circuits, model)
        if len(cell.ports) != len(nodes):
            raise SensError(f"{instance} has {len(nodes)} nodes, {model} has {len(cell.ports)} ports")
        pins = {port.upper(): node.lower() for port, node in zip(cell.ports, nodes)}
        # antenna diodes, fillers and decaps drive nothing
        outputs = [pins[pin] for pin in KIT_OUTPUTS if pin in pins]
        inputs = [] if REGISTER_PINS & pins.keys() else \
            [node for pin, node in pins.items() if pin not in KIT_OUTPUTS + ("VDD", "VSS")]
        for output in outputs:
            drivers[output] = (instance.lower(), model, inputs, pins)
    return drivers


def window_cells(drivers, wordline, start, clear):
    """Kit cells that can move the window from the wordline's rise to its fall.

    The wordline and TSTART are traced back through combinational cells to
    the registers and ports. A cell on both traces starts the wordline and
    TSTART alike, so it moves the window only when the clear (TDONE) reaches
    it, as it reaches the enable.
    """
    def cone(end):
        if end not in drivers:
            raise SensError(f"no kit cell drives {end}")
        cells, queue, seen = set(), [end], set()
        while queue:
            net = queue.pop()
            if net in seen or net not in drivers:
                continue
            seen.add(net)
            instance, model, inputs, _ = drivers[net]
            if inputs:
                cells.add((instance, model))
                queue.extend(inputs)
        return cells

    cleared, reached, grown = set(), {clear}, True
    while grown:
        grown = False
        for net, (instance, model, inputs, _) in drivers.items():
            if inputs and reached & set(inputs) and net not in reached:
                reached.add(net)
                cleared.add((instance, model))
                grown = True
    on_wordline, on_start = cone(wordline), cone(start)
    return sorted((on_wordline ^ on_start) | (on_wordline & on_start & cleared))


def sequencer_tail(circuits, wires, ends=("wl[0]", "tstart", "pre_n"), name="seq"):
    """SPICE lines of seq_tail: the sequencer's cells that drive the ends, with the rest as loads.

    Every combinational cell traced back from the ends to the registers and
    ports is kept whole, with its instance name, so the paths that alter
    reaches are the sequencer's own. Every other cell input on those nets
    is kept as its gates alone, lumped into one device a type and length,
    and each net keeps its wire capacitance. A lumped gate's channel sits at
    its own rail when the device touches that rail, and at the other rail
    when it is stacked away from it: the other cells' stacks are off during
    a read, so their inner nodes follow their outputs.
    The register outputs in the cones are held high (port HELD), as in a
    read of row 0, and CLK and TDONE are ports.
    """
    drivers = sequencer_cells(circuits, name)
    sequencer = netlist.subcircuit(circuits, name)
    ports = {"clk": "CLK", "tdone": "TDONE", "vdd": "VDD", "vss": "VSS"}
    ports |= {end: end.replace("[", "").replace("]", "").upper() for end in ends}
    kept, nets, held, queue = {}, set(), set(), list(ends)
    while queue:
        net = queue.pop()
        if net in nets:
            continue
        nets.add(net)
        if net not in drivers:
            if net not in ports:
                raise SensError(f"net {net} of the sequencer's tail has no driver and is no port")
            continue
        instance, model, inputs, pins = drivers[net]
        if not inputs and model.startswith(("sg13g2_tie", )):
            kept[instance] = (model, pins)
        elif not inputs:
            held.add(net)
        else:
            kept[instance] = (model, pins)
            queue.extend(inputs)

    def node(net):
        if net in held:
            return "HELD"
        return ports.get(net, net.replace("[", "_").replace("]", "_"))

    lines = [f".subckt seq_tail {' '.join(ports[end] for end in ends)} TDONE CLK HELD VDD VSS"]
    for instance, nodes, model in sequencer.instances:
        if instance.lower() in kept:
            lines.append(f"{instance} {' '.join(node(net.lower()) for net in nodes)} {model}")

    # gates of every other cell on the kept nets
    gates = {}
    for instance, nodes, model in sequencer.instances:
        if instance.lower() in kept:
            continue
        cell = netlist.subcircuit(circuits, model)
        pins = {port.upper(): net.lower() for port, net in zip(cell.ports, nodes)}
        for device in cell.devices:
            net = pins.get(device.gate.upper())
            if net in nets and net not in held:
                own = "VSS" if device.kind == "nmos" else "VDD"
                ends = {device.drain.upper(), device.source.upper()}
                channel = own if own in ends else ("VDD" if own == "VSS" else "VSS")
                key = (net, device.kind, device.length, channel)
                gates[key] = gates.get(key, 0.0) + device.width
    for index, ((net, kind, length, channel), width) in enumerate(sorted(gates.items())):
        body = "VSS" if kind == "nmos" else "VDD"
        lines.append(f"XLOAD{index} {channel} {node(net)} {channel} {body} sg13_lv_{kind} "
                     f"w={width * 1e6:.3f}u l={length * 1e6:.3f}u")

    for wire, (net, farad) in enumerate(sorted(wires.items())):
        if net in nets and net not in held:
            lines.append(f"CWIRE{wire} {node(net)} VSS {farad:.4e}")
    lines.append(".ends seq_tail")
    return lines


def write_tail(folder, circuits):
    """The sequencer's tail for the cell and timer sessions, from the supplied netlist."""
    lines = sequencer_tail(circuits, sequencer_wires(os.environ["SIGNOFF_NETLIST"]))
    (folder / TAIL).write_text("\n".join(["* generated by trasens/sens.py from the sequencer's netlist", *lines, ""]))


def sequencer_wires(path, name="seq"):
    """{net: capacitance} of the wire capacitors to VSS inside the sequencer's subcircuit."""
    wires, inside = {}, False
    for line in netlist._lines(Path(path).read_text(errors="replace")):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == name
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4 or words[2].lower() not in ("vss", "0"):
                raise SensError(f"wire capacitor {words[0]} is not to VSS")
            wires[words[1].lower()] = wires.get(words[1].lower(), 0.0) + netlist.number(words[3])
    return wires


def perturbations(devices, constants, step, parameters=None):
    """(label, device path, parameter, sigma, fraction of sigma moved) for every device and parameter.

    parameters, when given, keeps only those mismatch parameters.
    """
    table = []
    for path, device in devices:
        for parameter, sigma in netlist.sigmas(device, constants).items():
            if parameters is not None and parameter not in parameters:
                continue
            label = f"{path}.{device.name}.{parameter}".lower()
            table.append((label, netlist.instance_path(path, device), parameter, sigma, step))
    return table


def alter_loop(session, table, measure):
    """Move each parameter, run the measure, and put the parameter back.

    ngspice carries on past an alter of a path that does not exist, which
    would read as a zero sensitivity, so each move is read back and reported.
    """
    for label, device, parameter, sigma, step in table:
        target = f"{device}[{parameter}]"
        session.add(f"let p0 = {target}")
        session.add(f"let pv = p0 + {sigma * step:.6e}")
        session.add(f"alter {target} = $&pv")
        session.add(f"let moved = {target} - p0")
        session.report(f"moved:{label}:{step:g}", "moved")
        measure(session, label)
        session.add(f"alter {target} = $&p0")


def mark_end(run, label):
    """Report how far the transient just run got, so that a run that stopped early is not read as a result."""
    run.add("let tlast = time[length(time) - 1]")
    run.report(f"end:{label}", "tlast")


def failed_runs(results, labels, stop):
    """Labels whose transient did not reach its stop time, or whose end was not reported."""
    return [label for label in labels if results.get(f"end:{label}", 0.0) < 0.999 * stop]


def check_ends(results, prefix):
    """Fail on any run of a session whose transient stopped before the stop time that it reported."""
    stops = {key.split(":", 2)[2]: value for key, value in results.items() if key.startswith(f"stop:{prefix}:")}
    if not stops:
        raise SensError(f"no {prefix} run reported its stop time")
    short = [label for label, stop in stops.items() if failed_runs(results, [f"{prefix}:{label}"], stop)]
    if short:
        raise SensError(f"{prefix} runs stopped early: {', '.join(sorted(short))}")


def rerun_failed(folder, name, circuit, setup, table, measure, results, stop, prefix):
    """Rerun the perturbed runs that stopped early, each in a fresh ngspice session.

    ngspice's operating point sometimes fails for one perturbed run late in a
    long session and leaves that run's measure at a stale value; the same
    run converges in a session of its own.
    """
    failed = [row[0] for row in table if failed_runs(results, [f"{prefix}:{row[0]}"], stop)]
    for index, label in enumerate(failed):
        row = next(row for row in table if row[0] == label)
        print(f"note: {name} run {label} stopped early and is run again on its own", file=sys.stderr)
        session = Session(folder, f"{name}_again{index}", circuit)
        session.add(*setup)
        alter_loop(session, [row], measure)
        again = session.run()
        if failed_runs(again, [f"{prefix}:{label}"], stop):
            raise SensError(f"{name} run {label} stopped early twice")
        results |= again
    return results


def sensitivities(prefix, figure, baseline, results, table, scale=1.0):
    """Terms of one figure: (perturbed - baseline) over the parameter's move, times scale."""
    terms = []
    for label, _, parameter, sigma, step in table:
        key = f"{prefix}:{label}"
        if key not in results:
            raise SensError(f"no result for {key}")
        # ngspice hands a vector to alter with six digits, so a move of a
        # parameter near 1 (factuo) comes out a few percent off; the slope
        # takes the move that was read back.
        moved = results.get(f"moved:{label}:{step:g}")
        if moved is None or abs(moved - sigma * step) > 0.1 * sigma * step:
            raise SensError(f"{label} moved by {moved} instead of {sigma * step:.4g}")
        slope = (results[key] - baseline) / moved * scale
        terms.append(estimator.Term(figure, label.rsplit(".", 1)[0], parameter, sigma, slope))
    return terms


# --------------------------------------------------------------------------
# Whole read path, nominal
# --------------------------------------------------------------------------

def read_path(folder, vdd):
    """Clock to WL, clock to DOUT, and the wordline's window, split and slope on a read after opposite data."""
    # The measured read starts at the second clock edge (20 ns) and DOUT is
    # due 3.5 ns later, so the run stops at 25 ns.
    vectors = "v(clk_in) v(dout) v(xtop.wl0) v(xtop.xcore.sae) v(xtop.xcore.xslice.bl0) v(xtop.xcore.xslice.blb0)"
    session = Session(folder, "read", [f'.include "{BENCHES / "read_path.inc"}"', f'.include "{BENCHES / "sens_stimulus.inc"}"',
                                       ".param pattern=0", ".tran 10p 25n"])
    session.add(f"save {vectors}", "run", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", f"wrdata read.dat {vectors}")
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
    dout = first_crossing(time, vector(data, "v(dout)"), vdd / 2, "either", edge, edge + period)
    window = split_at_window_end(time, vector(data, "v(xtop.wl0)"), vector(data, "v(xtop.xcore.xslice.bl0)"),
                                 vector(data, "v(xtop.xcore.xslice.blb0)"), vdd, SLOPE_SPAN, edge, edge + period / 2)
    return {"clk_wl_ns": (window["rise"] - edge) * 1e9, "tcq_ns": (dout - edge) * 1e9, "wl_sae_ns": (sae - window["rise"]) * 1e9,
            "window_ns": window["window"] * 1e9, "wl_off_sae_ps": (window["fall"] - sae) * 1e12,
            "split_v": window["split"], "slope_v_s": window["slope"]}


# --------------------------------------------------------------------------
# Blocks
# --------------------------------------------------------------------------

def stop_after(run, moments, margin):
    """Set the session's stop time to the later of the nominal run's one or two moments plus a margin."""
    if len(moments) == 1:
        latest = moments[0]
    elif len(moments) == 2:
        first, second = moments
        latest = f"({first} ge {second}) * {first} + ({first} lt {second}) * {second}"
    else:
        raise ValueError("one or two moments")
    run.add(f"let tend = {latest} + {margin:.3e}", 'set tstop = "$&tend"')


def stepped_runs(session, measure, first_stop, moments, margin, table, prefix):
    """A first run that finds the stop time, the nominal run to it, one run for each row of the table; the results.

    The baseline is run again to the stop time, because a run with another
    stop time takes other time steps.
    """
    measure(session, "first", first_stop)
    stop_after(session, moments, margin)
    session.add("destroy all")
    measure(session, "nominal")
    session.add("destroy all")
    alter_loop(session, table, lambda run, label: (measure(run, label), run.add("destroy all")))
    results = session.run()
    check_ends(results, prefix)
    return results


def cell_block(folder, circuits, constants, vdd, parameters=None, keep=None):
    """Split at the wordline's fall against the read cell's six devices.

    The read starts from bitlines that the precharge has fully restored, so
    one read of row 0 serves. At tt the split's sensitivity to the
    pull-down's threshold came within 1% of the one after a read of row 1.
    """
    column = netlist.subcircuit(circuits, "column")
    read_cell = next(name for name, nodes, model in column.instances if model.lower() == "bitcell" and "WL0" in nodes)
    devices = instance_devices(circuits, "bitcell", f"xcore.xslice.xcol0.{read_cell}", keep)
    table = perturbations(devices, constants, STEP["cell"], parameters)
    session = Session(folder, "cell", [f'.include "{folder / TAIL}"', f'.include "{BENCHES / "sens" / "cell.inc"}"',
                                       ".tran 10p 6n"])
    session.add("save v(wl0) v(xcore.xslice.bl0) v(xcore.xslice.blb0)")

    def measure(run, label, stop="$tstop"):
        run.add("let tlast = 0", f"tran 10p {stop}", f"let tstopv = {stop}", f'echo "SENS stop:split:{label} $&tstopv"')
        mark_end(run, f"split:{label}")
        run.add(f"meas tran twl when v(wl0)={0.1 * vdd:.4f} fall=1",
                "meas tran vbl find v(xcore.xslice.bl0) at=$&twl",
                "meas tran vblb find v(xcore.xslice.blb0) at=$&twl",
                "let split = vbl - vblb")
        run.report(f"split:{label}", "split")

    results = stepped_runs(session, measure, "6e-9", ["twl"], 100e-12, table, "split")
    if "split:nominal" not in results:
        raise SensError("the cell session gave no nominal split")
    return sensitivities("split", "split", results["split:nominal"], results, table), results["split:nominal"]


def timer_devices(circuits):
    """(path, device) of the timer's, the replica cells' and the sequencer tail's devices that set the window and SAE.

    A timer device counts when its channel touches SAE, TDONE, RWL, a node
    in series with one of them, or a node whose voltage steers one of them,
    so the SAE_N driver is left out. The sequencer's kit cells are traced
    in its own netlist, the one that the bench instances.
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
    upstream = {"sae", "tdone", "rwl"}
    for _ in range(len(timer.devices)):
        for device in timer.devices:
            channel = {device.drain.lower(), device.source.lower()}
            if channel & upstream:
                upstream |= channel - {"vdd", "vss"}
                if device.gate.lower() not in ("vdd", "vss", "tstart"):
                    upstream.add(device.gate.lower())
    devices = instance_devices(circuits, "timer", "xtim",
                               lambda device: bool({device.drain.lower(), device.source.lower()} & upstream))
    for name in active:
        devices += instance_devices(circuits, "replica_cell", f"xrep.{name}", lambda device: device.name in chosen)
    for name, model in window_cells(sequencer_cells(circuits), "wl[0]", "tstart", "tdone"):
        devices += instance_devices(circuits, model, f"xseq.{name}")
    return devices


def timer_block(folder, circuits, constants, vdd, parameters=None, keep=None, parts=1):
    """Spread of the wordline's window and of its WL to SAE delay against the timer path's devices.

    parts > 1 shares the devices among that many ngspice sessions side by
    side, each with its own first and nominal runs, and each device's terms
    are taken against its own session's nominal run.
    """
    devices = [(path, device) for path, device in timer_devices(circuits) if keep is None or keep(path, device)]
    table = perturbations(devices, constants, STEP["timer"], parameters)

    # Both edges are read at half VDD, where they are steep. Read at 10% of
    # VDD on the curved tail of the fall, the crossing moved with the time
    # steps, by up to 0.35 ps a run at a 10 ps step.
    def measure(run, label, stop="$tstop"):
        run.add("let tlast = 0", f"tran 10p {stop}", f"let tstopv = {stop}", f'echo "SENS stop:window:{label} $&tstopv"')
        mark_end(run, f"window:{label}")
        run.add(f"meas tran twlr when v(wl0)={0.5 * vdd:.4f} rise=1",
                f"meas tran twlf when v(wl0)={0.5 * vdd:.4f} fall=1",
                f"meas tran tsae when v(sae)={0.5 * vdd:.4f} rise=1",
                "let window = twlf - twlr",
                "let delay = tsae - twlr")
        run.report(f"window:{label}", "window")
        run.report(f"delay:{label}", "delay")

    def part(name, rows):
        session = Session(folder, name, [f'.include "{folder / TAIL}"', f'.include "{BENCHES / "sens" / "timer.inc"}"',
                                         ".tran 10p 8n"])
        session.add("save v(wl0) v(sae)")
        results = stepped_runs(session, measure, "8e-9", ["twlf", "tsae"], 50e-12, rows, "window")
        for key in ("window:nominal", "delay:nominal"):
            if key not in results:
                raise SensError(f"the timer session {name} gave no {key}")
        terms = sensitivities("window", "window", results["window:nominal"], results, rows)
        terms += sensitivities("delay", "timer_delay", results["delay:nominal"], results, rows)
        return terms, results["window:nominal"], results["delay:nominal"]

    if parts == 1:
        return part("timer", table)
    shares = [table[index::parts] for index in range(parts)]
    with ThreadPoolExecutor(max_workers=parts) as pool:
        done = [result.result() for result in
                [pool.submit(part, f"timer_{chr(ord('a') + index)}", rows) for index, rows in enumerate(shares)]]
    windows, delays = {round(window, 16) for _, window, _ in done}, {round(delay, 16) for _, _, delay in done}
    if len(windows) != 1 or len(delays) != 1:
        raise SensError(f"the timer sessions' nominal runs differ: windows {sorted(windows)}, delays {sorted(delays)}")
    return [term for terms, _, _ in done for term in terms], done[0][1], done[0][2]


def first_stage_gain(plus, minus, vdd):
    """First stage's gain when the second stage leaves its reset, from runs at inputs of opposite sign.

    The first stage inverts (DL above DLB discharges DI first), so the gain
    is (DIB - DI) over (DL - DLB), and a stage wired the wrong way reads
    negative.
    """
    readings = []
    for data in (plus, minus):
        time = vector(data, "time")
        start = first_crossing(time, vector(data, "v(sae)"), vdd / 2, "rise")
        moment = reset_exit(time, vector(data, "v(so)"), vector(data, "v(sob)"), 0.1 * vdd, start)
        readings.append((value_at(time, vector(data, "v(xsa.dib)") - vector(data, "v(xsa.di)"), moment),
                         value_at(time, vector(data, "v(dl)") - vector(data, "v(dlb)"), moment)))
    (output_plus, input_plus), (output_minus, input_minus) = readings
    return differential_gain(output_plus, output_minus, input_plus, input_minus)


def second_stage_tail(circuits):
    """The sense amplifier's PMOS whose gate is SAE_N and whose channel feeds the latch."""
    found = [device for device in netlist.subcircuit(circuits, "sense_amp").devices
             if device.kind == "pmos" and device.gate.lower() == "sae_n"]
    if len(found) != 1:
        raise SensError(f"the amplifier has {len(found)} PMOS on SAE_N, expected one second-stage tail")
    return found[0]


def first_stage_peak(plus, minus, vdd):
    """Highest gain of the first stage alone, over the run after SAE, from inputs of opposite sign."""
    time = vector(plus, "time")
    start = first_crossing(time, vector(plus, "v(sae)"), vdd / 2, "rise")
    other = {name: numpy.interp(time, vector(minus, "time"), vector(minus, name))
             for name in ("v(xsa.di)", "v(xsa.dib)", "v(dl)", "v(dlb)")}
    output = (vector(plus, "v(xsa.dib)") - vector(plus, "v(xsa.di)")) - (other["v(xsa.dib)"] - other["v(xsa.di)"])
    change = (vector(plus, "v(dl)") - vector(plus, "v(dlb)")) - (other["v(dl)"] - other["v(dlb)"])
    chosen = time > start
    if not numpy.any(chosen) or numpy.any(numpy.abs(change[chosen]) < 0.5 * GAIN_INPUT):
        raise WaveformError("the inputs of the first stage's gain runs are not apart")
    return float(numpy.max(output[chosen] / change[chosen]))


# largest gap between a recorded enable and its PWL copy
ENABLE_TOLERANCE_V = 1e-3


def corners_of(time, values, tolerance):
    """Indices of the points that keep a piecewise-linear copy within tolerance of every point (Ramer-Douglas-Peucker)."""
    kept, spans = {0, len(time) - 1}, [(0, len(time) - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inside = numpy.arange(first + 1, last)
        line = values[first] + (values[last] - values[first]) * (time[inside] - time[first]) / (time[last] - time[first])
        worst = int(numpy.argmax(numpy.abs(values[inside] - line)))
        if abs(values[inside][worst] - line[worst]) > tolerance:
            kept.add(int(inside[worst]))
            spans += [(first, int(inside[worst])), (int(inside[worst]), last)]
    return sorted(kept)


def write_enables(path, data):
    """VSAE and VSAEN as PWL sources of a run's SAE and SAE_N, within ENABLE_TOLERANCE_V of every point of the run.

    Every corner of a PWL source is a breakpoint of the transient, so a
    source with all the run's points would hold the time step at the
    recorded run's steps; the copy keeps only the points that its shape needs.
    """
    time = vector(data, "time")
    lines = []
    for source, node, name in (("VSAE", "SAE", "v(sae)"), ("VSAEN", "SAE_N", "v(sae_n)")):
        values = vector(data, name)
        lines.append(f"{source} {node} 0 pwl(")
        lines.extend(f"+ {time[index]:.6e} {values[index]:.6f}" for index in corners_of(time, values, ENABLE_TOLERANCE_V))
        lines.append("+ )")
    Path(path).write_text("* SAE and SAE_N of the amplifier's nominal run (written by trasens.sens)\n" + "\n".join(lines) + "\n")


def amp_block(folder, circuits, constants, vdd, split, parameters=None, blocks=("sense_amp", "outlatch"), delay=True):
    """Input-referred offset against the amplifier's devices, and SAE to DOUT delay against its and the latch's.

    split is the input of the delay runs, and is not used without them.

    The offset is read from SO minus SOB at a fixed time early in
    regeneration, so the second stage's devices count, and is referred to
    the input by the same quantity's gain from the input. The output latch
    only loads SO and SOB: its devices carried 0.07 mV of the 9.31 mV
    offset sigma at ff_hot and under 0.01 mV at ss_cold (run AC), so the
    offset runs move the amplifier's devices only, and the delay runs those
    of every block named.
    """
    circuit = [f'.include "{BENCHES / "amp_fixture.inc"}"', ".tran 5p 4n"]
    # the offset and delay sessions: the amplifier, its mux and latch, with
    # SAE and SAE_N from the nominal run below
    driven = [f'.include "{BENCHES / "sens" / "amp_driven.inc"}"', f'.include "{folder / ENABLES}"', ".tran 5p 4n"]
    probe = 0.2e-3
    vectors = "v(so) v(sob) v(sae) v(sae_n) v(dout) v(xsa.di) v(xsa.dib) v(dl) v(dlb)"

    def set_input(run, difference):
        high, low = vdd, vdd - abs(difference)
        run.add(f"alter vbl dc = {high if difference >= 0 else low:.6f}", f"alter vblb dc = {low if difference >= 0 else high:.6f}")

    # fixed time, and with the delay runs the first stage's gain and DOUT's
    # time, nominal
    first = Session(folder, "amp_gain", circuit)
    first.add(f"save {vectors}")
    inputs = (("zero", 0.0), ("probe", probe))
    if delay:
        inputs += (("plus", GAIN_INPUT), ("minus", -GAIN_INPUT), ("read", split))
    for label, difference in inputs:
        set_input(first, difference)
        first.add("tran 5p 4n", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                  f"wrdata amp_{label}.dat {vectors}", "destroy all")
    if delay:
        # the first stage alone: the second stage's clocked tail held off
        target = f"{netlist.instance_path('xsa', second_stage_tail(circuits))}[delvto]"
        first.add(f"let p0 = {target}", f"let pv = p0 + {STAGE2_OFF_V}", f"alter {target} = $&pv")
        for label, difference in (("plus_alone", GAIN_INPUT), ("minus_alone", -GAIN_INPUT)):
            set_input(first, difference)
            first.add("tran 5p 4n", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                      f"wrdata amp_{label}.dat {vectors}", "destroy all")
        first.add(f"alter {target} = $&p0")
    first.run()
    zero, moved = read_wrdata(folder / "amp_zero.dat"), read_wrdata(folder / "amp_probe.dat")
    write_enables(folder / ENABLES, zero)
    time = vector(zero, "time")
    change = (vector(moved, "v(so)") - vector(moved, "v(sob)")) - (vector(zero, "v(so)") - vector(zero, "v(sob)"))
    start = first_crossing(time, vector(zero, "v(sae)"), vdd / 2, "rise")
    fixed = first_crossing(time, abs(change), 0.02 * vdd, "rise", start)

    instances = {"sense_amp": "xsa", "outlatch": "xol"}
    devices = [found for block in blocks for found in instance_devices(circuits, block, instances[block])]
    table = perturbations(instance_devices(circuits, "sense_amp", instances["sense_amp"]), constants, STEP["amp"], parameters)
    session = Session(folder, "amp", driven)
    session.add("save v(so) v(sob) v(sae) v(dout)")

    # The offset runs stop soon after the fixed time, with time steps of
    # 10 ps at most: against 5 ps, every offset sigma moved by 0.2% or less
    # at tt, ss_cold and ff_hot, in 0.7 of the time. The delay runs, the whole
    # read, the timer and the cell sessions keep their steps: trtol=20 moved
    # the timer's window sigma by 1.7% and the whole read's slope before the
    # wordline's fall by 5.6% at ss_cold, and 20 ps steps saved a tenth of
    # the delay runs.
    until = fixed + 50e-12

    def offset_run(run, label, difference):
        set_input(run, difference)
        run.add("let tlast = 0", f"tran 5p {until:.4e} 0 10p", f"meas tran vso find v(so) at={fixed:.6e}",
                f"meas tran vsob find v(sob) at={fixed:.6e}", "let q = vso - vsob")
        mark_end(run, f"q:{label}")
        run.report(f"q:{label}", "q")
        run.add("destroy all")

    offset_run(session, "nominal", 0.0)
    offset_run(session, "probe", probe)
    alter_loop(session, table, lambda run, label: offset_run(run, label, 0.0))

    # The delay runs are a session of their own beside the offset runs, each
    # ngspice on one thread, starting from its own nominal run. Each stops
    # soon after DOUT's nominal crossing.
    delay_session, delay_table = None, []
    if delay:
        gain_first = first_stage_gain(read_wrdata(folder / "amp_plus.dat"), read_wrdata(folder / "amp_minus.dat"), vdd)
        read = read_wrdata(folder / "amp_read.dat")
        read_time = vector(read, "time")
        dout = first_crossing(read_time, vector(read, "v(dout)"), vdd / 2, "rise",
                              first_crossing(read_time, vector(read, "v(sae)"), vdd / 2, "rise"))
        until_dout = dout + max(100e-12, 0.2 * (dout - start))

        def delay_run(run, label):
            set_input(run, split)
            run.add("let tlast = 0", f"tran 10p {until_dout:.4e}",
                    f"meas tran tdout trig v(sae) val={vdd / 2:.4f} rise=1 targ v(dout) val={vdd / 2:.4f} rise=1")
            mark_end(run, f"delay:{label}")
            run.report(f"delay:{label}", "tdout")
            run.add("destroy all")

        delay_table = perturbations(devices, constants, STEP["amp_delay"], parameters)
        delay_session = Session(folder, "amp_delay", driven)
        delay_session.add("save v(so) v(sob) v(sae) v(dout)")
        delay_run(delay_session, "nominal")
        alter_loop(delay_session, delay_table, delay_run)

    with ThreadPoolExecutor(max_workers=1) as pool:
        delays = pool.submit(delay_session.run) if delay_session else None
        results = session.run()
        if delays:
            results |= delays.result()
    for key in ("q:nominal", "q:probe") + (("delay:nominal",) if delay else ()):
        if key not in results:
            raise SensError(f"the amplifier session gave no {key}")
    if failed_runs(results, ["q:nominal", "q:probe"], until) or (delay and failed_runs(results, ["delay:nominal"], until_dout)):
        raise SensError("a nominal run of the amplifier stopped early")
    setup = ["save v(so) v(sob) v(sae) v(dout)"]
    results = rerun_failed(folder, "amp", driven, setup, table, lambda run, label: offset_run(run, label, 0.0), results, until, "q")
    if delay:
        results = rerun_failed(folder, "amp_delay", driven, setup, delay_table, delay_run, results, until_dout, "delay")
    gain = (results["q:probe"] - results["q:nominal"]) / probe
    if gain == 0:
        raise SensError("the amplifier shows no gain at the fixed time")
    # An input offset that raises SO acts like a positive input; the offset is its negative.
    offset = sensitivities("q", "offset", results["q:nominal"], results, table, scale=-1.0 / gain)
    nominal = {"offset_mean_v": -results["q:nominal"] / gain, "fixed_after_sae_s": fixed - start}
    if not delay:
        return offset, nominal
    peak = first_stage_peak(read_wrdata(folder / "amp_plus_alone.dat"), read_wrdata(folder / "amp_minus_alone.dat"), vdd)
    nominal |= {"stage1_gain": gain_first, "stage1_peak": peak, "amp_delay_s": results["delay:nominal"]}
    return offset + sensitivities("delay", "amp_delay", results["delay:nominal"], results, delay_table), nominal


def stage2_check(folder, circuits, vdd, offset_terms):
    """The offset move that one second-stage device's threshold causes: its sensitivity against a direct search.

    The device is the second-stage one whose threshold carries the largest
    share of the offset. Its threshold is moved by CHECK_SIGMAS of its sigma,
    and the offset bench's search runs once with it and once without.
    """
    candidates = [term for term in offset_terms
                  if term.parameter == "delvto" and term.device.startswith("xsa.") and stage_of(term.device, circuits) == "stage2"]
    if not candidates:
        raise SensError("no second-stage threshold among the offset terms")
    term = max(candidates, key=lambda found: abs(found.contribution))
    name = term.device.rsplit(".", 1)[-1]
    device = next(found for found in netlist.subcircuit(circuits, "sense_amp").devices if found.name.lower() == name)
    target = f"{netlist.instance_path('xsa', device)}[delvto]"
    shift = CHECK_SIGMAS * term.sigma

    search = (BENCHES / "offset_search.inc").read_text()
    body = search[search.index(".control") + len(".control"):search.index(".endc")].strip().split("\n")
    circuit = [f'.include "{BENCHES / "amp_fixture.inc"}"', f".csparam vsupply={vdd}", ".csparam search_v=0.04",
               ".csparam call_s=3.3n", ".csparam max_step_s=30p", ".csparam step_v=0.2m"]
    sessions = []
    for label, move in (("check_nominal", 0.0), ("check_moved", shift)):
        session = Session(folder, label, circuit)
        if move:
            session.add(f"let p0 = {target}", f"let pv = p0 + {move:.6e}", f"alter {target} = $&pv", f"let moved = {target} - p0")
            session.report("moved", "moved")
        session.add(*body)
        session.report("vos", "vos")
        sessions.append(session)
    with ThreadPoolExecutor(max_workers=2) as pool:
        nominal, moved = (result.result() for result in [pool.submit(session.run) for session in sessions])
    for results in (nominal, moved):
        if "vos" not in results:
            raise SensError("a check search gave no offset")
    if abs(moved.get("moved", 0.0) - shift) > 0.1 * shift:
        raise SensError(f"{term.device} moved by {moved.get('moved')} instead of {shift:.4g}")
    measured = (moved["vos"] - nominal["vos"]) * 1e-3
    predicted = term.sensitivity * moved["moved"]
    if measured == 0:
        raise SensError(f"moving {term.device} did not move the searched offset")
    return {"stage2_check_predicted_v": predicted, "stage2_check_searched_v": measured,
            "stage2_check_err_pct": 100 * abs(predicted - measured) / abs(measured)}, term.device


# --------------------------------------------------------------------------
# Estimate
# --------------------------------------------------------------------------

def stage_of(device_label, circuits):
    """first or second stage of an amplifier device, by its nodes."""
    name = device_label.rsplit(".", 1)[-1]
    for device in netlist.subcircuit(circuits, "sense_amp").devices:
        if device.name.lower() == name:
            if {device.drain.lower(), device.source.lower()} & FIRST_STAGE_NODES:
                return "stage1"
            return "stage2"
    return "latch"


def base_blocks(base):
    """The cell's and the timer's terms and nominal figures from an earlier run's tables."""
    terms = estimator.read_sensitivities(base / "sensitivities.csv")
    nominal = estimator.read_nominal(base / "nominal.csv")
    cell_terms = [term for term in terms if term.figure == "split"]
    timer_terms = [term for term in terms if term.figure in ("window", "timer_delay")]
    if not cell_terms or not timer_terms:
        raise SensError(f"{base}: no cell or timer terms")
    return cell_terms, nominal["cell_split_v"], timer_terms, nominal["timer_window_s"], nominal["timer_delay_s"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    # the supplied netlist's own copies of kit cells take precedence
    circuits = netlist.read(Path(os.environ["PDK_ROOT"], STDCELLS)) | netlist.read(os.environ["SIGNOFF_NETLIST"])
    for level in ("column.sp", "replica_column.sp"):
        circuits |= netlist.read(ROOT / "top" / level)
    constants = netlist.mismatch_constants(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"))

    write_tail(folder, circuits)

    # The cell session and the timer's two sessions run beside the read and
    # amplifier sessions, each ngspice on one thread, so a corner takes about
    # as long as its longest chain instead of the sum of all of them.
    # The sizing sweep (make pareto) names an earlier run at the same corner
    # in TRASENS_SENS_BASE and takes the cell's and the timer's terms from it.
    base = os.environ.get("TRASENS_SENS_BASE")
    with ThreadPoolExecutor(max_workers=2) as pool:
        if base:
            cell_terms, cell_split, timer_terms, window, timer_delay = base_blocks(Path(base))
        else:
            cell = pool.submit(cell_block, folder, circuits, constants, vdd)
            timer = pool.submit(timer_block, folder, circuits, constants, vdd, parts=2)
        read = read_path(folder, vdd)
        amp_terms, amp_nominal = amp_block(folder, circuits, constants, vdd, read["split_v"])
        if not base:
            cell_terms, cell_split = cell.result()
            timer_terms, window, timer_delay = timer.result()

    terms = cell_terms + timer_terms + amp_terms
    check, checked = stage2_check(folder, circuits, vdd, [term for term in amp_terms if term.figure == "offset"])
    print(f"second-stage check on {checked}", file=sys.stderr)
    estimator.write_sensitivities(folder / "sensitivities.csv", terms)
    nominal = {**read, "cell_split_v": cell_split, "timer_window_s": window, "timer_delay_s": timer_delay, **amp_nominal,
               **check}
    estimator.write_nominal(folder / "nominal.csv", nominal)
    report(estimator.read_sensitivities(folder / "sensitivities.csv"), estimator.read_nominal(folder / "nominal.csv"), circuits)


def report(terms, nominal, circuits):
    sigma_os = estimator.sigma(terms, "offset")
    sigma_t = estimator.sigma(terms, "window")
    sigma_wl_sae = estimator.sigma(terms, "timer_delay")
    sigma_cell = estimator.sigma(terms, "split")
    slope, split = nominal["slope_v_s"], nominal["split_v"]
    sigma_margin = estimator.margin_sigma(sigma_os, slope, sigma_t, sigma_cell)
    cp_margin, cpk_margin = estimator.margin_capability(split, nominal["offset_mean_v"], sigma_margin)
    sigma_tcq = estimator.root_sum_square(sigma_wl_sae, estimator.sigma(terms, "amp_delay"))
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
        "offset_mean_mv": nominal["offset_mean_v"] * 1e3,
        "stage1_gain": nominal["stage1_gain"],
        "stage1_peak": nominal["stage1_peak"],
        "stage1_gain_ratio": nominal["stage1_gain"] / nominal["stage1_peak"],
        "stage2_check_predicted_mv": nominal["stage2_check_predicted_v"] * 1e3,
        "stage2_check_searched_mv": nominal["stage2_check_searched_v"] * 1e3,
        "stage2_check_err_pct": nominal["stage2_check_err_pct"],
        "split_mv": split * 1e3,
        "slope_mv_ns": slope * 1e-6,
        "window_ns": nominal["window_ns"],
        "timer_window_ns": nominal["timer_window_s"] * 1e9,
        "wl_off_after_sae_ps": nominal["wl_off_sae_ps"],
        "sigma_t_ps": sigma_t * 1e12,
        "s_sigma_t_mv": slope * sigma_t * 1e3,
        "sigma_cell_mv": sigma_cell * 1e3,
        "sigma_margin_mv": sigma_margin * 1e3,
        "cp_margin": cp_margin,
        "cpk_margin": cpk_margin,
        "tcq_nominal_ns": nominal["tcq_ns"],
        "clk_wl_ns": nominal["clk_wl_ns"],
        "wl_sae_ns": nominal["wl_sae_ns"],
        "sigma_wl_sae_ps": sigma_wl_sae * 1e12,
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
    for device, share in estimator.components(terms, "window")[:6]:
        print(f"window share of {device}: {share * 1e12:.3f} ps")


if __name__ == "__main__":
    try:
        main()
    except (SensError, WaveformError, netlist.NetlistError, estimator.TableError, KeyError, subprocess.TimeoutExpired) as error:
        sys.exit(f"sens: {error}")
