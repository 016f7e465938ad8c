import dataclasses
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from taimag import spectrum
from taimag.model import Parameters, dc_mean, sine_bits

ROOT = Path(__file__).resolve().parents[2]
PERIOD = 156.25e-9
SETTLE = 16
SINE_PEAK = 9e-3
BAND = 25e3
RAW_OFFSET_SIGMA = 1e-3
TEST_FREQUENCY = 1e6

BLOCK_DECKS = {
    "comparator_offset": "benches/model/comparator_offset.sp",
    "cfia_dc": "benches/cfia_dc.sp",
    "noise": "benches/noise.sp",
    "ota1_loop": "benches/ota1_loop.sp",
    "ota2_loop": "benches/ota2_loop.sp",
}

ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|no such vector|is not a valid .* line|undefined parameter|unable to open|cannot open|"
                   r"too (few|many) parameters|\bfailed!|before its stop time", re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TRANSIENT_TIME = re.compile(r"^Transient analysis time = (\S+)", re.M)


class BenchError(Exception):
    pass


@dataclasses.dataclass
class Run:
    figures: dict
    cpu: float
    transient: float


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name}", "")
    if not value:
        raise BenchError(f"SIGNOFF_{name} is not set")
    return value


def finite(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what} = {text!r}, not a number")
    if not math.isfinite(value):
        raise BenchError(f"{what} = {text}, not finite")
    return value


def number(name):
    return finite(environment(name), f"SIGNOFF_{name}")


def body_of(relative, folder):
    path = ROOT / relative
    if not path.is_file():
        raise BenchError(f"{relative}: no such deck")
    lines = path.read_text().split("\n")[1:]
    kept = []
    for line in lines:
        if line.strip().lower() == ".end":
            continue
        line = re.sub(r"\$\{?ROOT\}?", str(ROOT), line)
        include = re.match(r"""(?i)^\s*\.include\s+['"]?([^'"\s]+)""", line)
        if include and not os.path.isabs(include[1]):
            target = ROOT / include[1]
            if not target.is_file():
                raise BenchError(f"{relative}: included file {include[1]} is missing")
            line = f'.include "{target}"'
        kept.append(line)
    return link_cosim(kept, folder, relative)


def link_cosim(lines, folder, relative):
    # link the icarus image into the run folder, because ngspice lowers the case of a path in sim_args
    pattern = re.compile(r'(sim_args\s*=\s*\[\s*")([^"]+)(")')
    linked = []
    for line in lines:
        match = pattern.search(line)
        if match:
            image = Path(match[2])
            if not image.is_file():
                raise BenchError(f"{relative}: {image} is missing, make setup builds it")
            place = folder / image.name.lower()
            place.unlink(missing_ok=True)
            place.symlink_to(image)
            line = line[:match.start(2)] + f"./{place.name}" + line[match.end(2):]
        linked.append(line)
    return linked


def compose(title, body, extra=()):
    header = environment("HEADER")
    netlist = environment("NETLIST")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise BenchError(f"{path}: no such file")
    closing = max((index for index, line in enumerate(body) if line.strip().lower() == ".endc"), default=None)
    if closing is None:
        raise BenchError(f"{title}: the deck has no .control section")
    if not any(re.match(r"\s*set\s+num_threads\s*=\s*1\b", line) for line in body):
        raise BenchError(f"{title}: the deck does not set num_threads=1")
    timed = body[:closing] + ["rusage trantime"] + body[closing:]
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', *extra, *timed, ".end", ""])


def run_deck(name, text, folder):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    output = log.read_text(errors="replace")
    errors = [line.strip() for line in output.split("\n") if ERROR.search(line)]
    if errors:
        raise BenchError(f"{name}: ngspice: {errors[0][:160]} (see {log})")
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode} (see {log})")
    figures = {}
    for line in output.split("\n"):
        match = FIGURE.match(line)
        if match:
            figures[match[1].lower()] = match[2]
    transient = TRANSIENT_TIME.findall(output)
    return Run(figures, cpu, float(transient[-1]) if transient else 0.0)


def report_cost(name, run):
    if run.transient > 0:
        report(f"{name}_tran_s", run.transient)
    report(f"{name}_cpu_s", run.cpu)


def simulate(name, text, folder):
    run = run_deck(name, text, folder)
    report_cost(name, run)
    return run


def figure(run, deck, name):
    if name not in run.figures:
        raise BenchError(f"{deck} printed no {name}")
    return finite(run.figures[name], f"{deck} printed {name}")


def subcircuit(netlist, name):
    lines = re.sub(r"\n\+", " ", netlist).split("\n")
    start = next((index for index, line in enumerate(lines) if re.match(rf"(?i)\s*\.subckt\s+{name}\s", line)), None)
    if start is None:
        raise BenchError(f"the netlist holds no subcircuit {name}")
    end = next((index for index in range(start, len(lines)) if re.match(r"(?i)\s*\.ends\b", lines[index])), None)
    if end is None:
        raise BenchError(f"the subcircuit {name} has no .ends")
    ports = [port.lower() for port in lines[start].split()[2:]]
    return ports, [line.split() for line in lines[start + 1:end] if line.strip() and line.strip()[0] not in "*."]


def integrator_capacitors(netlist, name):
    ports, devices = subcircuit(netlist, name)
    for needed in ("inp", "inn", "sump", "sumn", "outp", "outn", "vrefp", "vrefn"):
        if needed not in ports:
            raise BenchError(f"{name} has no port {needed}")
    switched = {}
    capacitors = []
    for words in devices:
        nodes = [word for word in words if "=" not in word]
        sizes = [word for word in words if "=" in word]
        if len(nodes) == 6 and nodes[5].lower() in ("sg13_lv_nmos", "sg13_lv_pmos"):
            drain, source = nodes[1].lower(), nodes[3].lower()
            switched.setdefault(drain, set()).add(source)
            switched.setdefault(source, set()).add(drain)
        elif len(nodes) == 4 and nodes[3].lower() == "cap_cmim":
            capacitors.append((nodes[0], nodes[1].lower(), nodes[2].lower(), sizes))

    # each capacitor's role from what its plates reach
    roles = {"input": [], "dac": [], "integrating": []}
    for instance, first, second, sizes in capacitors:
        plates = {first, second}
        reached = set().union(*(switched.get(plate, set()) for plate in plates))
        if plates & {"sump", "sumn"} and plates & {"outp", "outn"}:
            roles["integrating"].append((instance, sizes))
        elif reached & {"inp", "inn"}:
            roles["input"].append((instance, sizes))
        elif reached & {"vrefp", "vrefn"}:
            roles["dac"].append((instance, sizes))
        else:
            raise BenchError(f"{name}: capacitor {instance} has no role that the model knows")
    for role, found in roles.items():
        if not found or len(found) % 2:
            raise BenchError(f"{name}: {len(found)} {role} capacitors, not one set a side")
    return roles


def capacitor_deck(roles):
    lines = ["vdrive drive 0 dc 0 ac 1"]
    names = []
    for block, by_role in roles.items():
        for role, found in by_role.items():
            for index, (instance, sizes) in enumerate(found):
                label = f"{block}_{role}_{index}"
                lines += [f"vsense_{label} drive plate_{label} 0", f"x{label} plate_{label} 0 cap_cmim {' '.join(sizes)}"]
                names.append(label)
    lines += [".control", "set num_threads=1", f"ac lin 1 {TEST_FREQUENCY:g} {TEST_FREQUENCY:g}"]
    lines += [f"let c_{label} = abs(i(vsense_{label})) / (2 * pi * {TEST_FREQUENCY:g})" for label in names]
    lines += [f"print c_{label}" for label in names] + [".endc"]
    return lines


def capacitances(folder):
    netlist = Path(environment("NETLIST")).read_text()
    roles = {block: integrator_capacitors(netlist, block) for block in ("int1", "int2")}
    run = simulate("capacitors", compose("capacitors", capacitor_deck(roles)), folder)
    values = {}
    for block, by_role in roles.items():
        for role, found in by_role.items():
            total = sum(figure(run, "capacitors", f"c_{block}_{role}_{index}") for index in range(len(found)))
            values[f"{block}_{role}_capacitance"] = total / 2
    for name, value in values.items():
        if value <= 0:
            raise BenchError(f"{name} is {value:g} F")
        report(name.replace("_capacitance", "_ff"), value * 1e15)
    return values, run.cpu


def block_figures(folder):
    values, cpu = capacitances(folder)
    runs = {}
    for name, relative in BLOCK_DECKS.items():
        runs[name] = simulate(name, compose(name, body_of(relative, folder)), folder)
        cpu += runs[name].cpu

    # cfia gain at the end of ph1, and its ripple on the nominal circuit
    gain = figure(runs["cfia_dc"], "cfia_dc", "gain_sampled")
    average_gain = figure(runs["cfia_dc"], "cfia_dc", "gain")
    ripple = figure(runs["cfia_dc"], "cfia_dc", "ripple_mv") / 2 * 1e-3
    raw_offset = figure(runs["cfia_dc"], "cfia_dc", "raw_offset_mv") * 1e-3
    noise = figure(runs["noise"], "noise", "vn_nv") * 1e-9
    ota1_db = figure(runs["ota1_loop"], "ota1_loop", "dc_gain_db")
    ota2_db = figure(runs["ota2_loop"], "ota2_loop", "dc_gain_db")
    trip = figure(runs["comparator_offset"], "comparator_offset", "trip_mv") * 1e-3
    hysteresis = figure(runs["comparator_offset"], "comparator_offset", "hysteresis_mv") * 1e-3
    if gain <= 0 or noise <= 0:
        raise BenchError(f"cfia gain {gain:g} and noise {noise:g} V/rtHz must be positive")

    # the model adds its offset to int2's output, so it is minus the trip point
    parameters = Parameters(
        gain=gain, amplifier_noise=noise, ripple=ripple,
        ota1_gain=10 ** (ota1_db / 20), ota2_gain=10 ** (ota2_db / 20),
        comparator_offset=-trip, comparator_hysteresis=hysteresis, temperature=number("TEMP") + 273.15,
        int1_input_capacitance=values["int1_input_capacitance"],
        int1_dac_capacitance=values["int1_dac_capacitance"],
        int1_integrating_capacitance=values["int1_integrating_capacitance"],
        int2_input_capacitance=values["int2_input_capacitance"],
        int2_dac_capacitance=values["int2_dac_capacitance"],
        int2_integrating_capacitance=values["int2_integrating_capacitance"],
        reference=number("VREFP") - number("VREFN"), clock=1 / PERIOD)

    report("model_gain", gain)
    report("cfia_average_gain", average_gain)
    report("amplifier_noise_nv", noise * 1e9)
    report("ota1_gain_db", ota1_db)
    report("ota2_gain_db", ota2_db)
    report("comparator_offset_mv", 0.0 - trip * 1e3)
    report("comparator_hysteresis_mv", hysteresis * 1e3)
    report("ripple_nominal_peak_mv", ripple * 1e3)
    report("raw_offset_nominal_mv", raw_offset * 1e3)
    report("temperature_k", parameters.temperature)
    report("reference_v", parameters.reference)
    report("block_cpu_s", cpu)
    return parameters


def write_curves(folder, parameters, bits):
    # spectrum and transfer for the datasheet
    frequency, power = spectrum.power_dbfs(bits, parameters.clock)
    with open(folder / "model_spectrum.data", "w") as handle:
        handle.write("frequency power_dbfs\n")
        for pair in zip(frequency[1:], power[1:]):
            handle.write("%.6e %.4f\n" % pair)
    with open(folder / "model_transfer.data", "w") as handle:
        handle.write("input_mv mean\n")
        for millivolts in range(-18, 19):
            handle.write("%d %.6f\n" % (millivolts, dc_mean(parameters, millivolts * 1e-3, settle=SETTLE)))


def run_folder():
    folder = Path(environment("DIR"))
    if not folder.is_dir():
        raise BenchError(f"{folder}: no such folder")
    return folder


def run_bench(label, work):
    started = time.monotonic()
    try:
        work(run_folder())
    except (BenchError, ValueError, spectrum.SpectrumError) as problem:
        print(f"{label}: {problem}", file=sys.stderr)
        return 1
    report("total_s", time.monotonic() - started)
    return 0


def model_figures(folder):
    # model parameters from this corner's blocks
    parameters = block_figures(folder)

    # sndr with the ripple of a 3-sigma raw offset
    # take the budget's raw offset sigma, because a corner run has no mismatch and its own ripple is near zero
    ripple = 3 * RAW_OFFSET_SIGMA * parameters.gain
    report("ripple_sndr_peak_mv", ripple * 1e3)
    bits, frequency = sine_bits(dataclasses.replace(parameters, ripple=ripple), amplitude=SINE_PEAK)
    report("sndr_db", spectrum.sndr_db(bits, parameters.clock, BAND, frequency))
    write_curves(folder, parameters, bits)


if __name__ == "__main__":
    sys.exit(run_bench("model bench", model_figures))
