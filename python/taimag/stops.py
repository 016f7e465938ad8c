import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("slow_cold", "slow_hot", "fast_cold", "tt")
WHOLE_CIRCUIT_DECKS = ("benches/modulator.sp", "benches/testmode.sp")
STOPPED = re.compile(r"transient stopped at (\S+) s")
STEP = re.compile(r"^(tran 1n \$&stop 0 )\S+$", re.M)
KEPT = re.compile(r"^(row |.*: .*=|.*exited|.*stopped)")


class StopsError(Exception):
    pass


def case_of(folder_name):
    for corner in CORNERS:
        if folder_name == corner or folder_name.startswith(corner + "_"):
            words = folder_name[len(corner) + 1:].split("_") if folder_name != corner else []
            break
    else:
        raise StopsError(f"{folder_name}: no corner of {', '.join(CORNERS)}")
    if len(words) % 2:
        raise StopsError(f"{folder_name}: parameters not in name and value pairs")
    return corner, dict(zip(words[0::2], words[1::2]))


def stopped_runs(spec):
    if not spec.is_dir():
        raise StopsError(f"{spec}: no spec folder of a sign-off run")
    found = {}
    for log in sorted(spec.glob("*/*/*.log")):
        stop = STOPPED.search(log.read_text(errors="replace"))
        folder = log.parent
        if stop and folder not in found:
            found[folder] = float(stop.group(1))
    runs = []
    for folder, time in found.items():
        corner, parameters = case_of(folder.name)
        # refuse a mismatch sample: signoff sim draws samples by count, so --at cannot pick one
        if "sample" in parameters:
            raise StopsError(f"{folder}: mismatch sample {parameters['sample']}, which signoff sim cannot rerun alone")
        runs.append((folder.parent.name, corner, parameters, time))
    return runs


def tree_with_step(copy, step):
    # rerun in a copy, so that the benches in the project keep their step
    if copy.exists():
        shutil.rmtree(copy)
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__"))
    for built in ("build/digital.vvp", "build/layout"):
        source = ROOT / built
        if not source.exists():
            raise StopsError(f"{built}: not built; run make setup layout")
        if source.is_dir():
            shutil.copytree(source, copy / built)
        else:
            (copy / built).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, copy / built)
    for deck in WHOLE_CIRCUIT_DECKS:
        path = copy / deck
        text, count = STEP.subn(rf"\g<1>{step}", path.read_text())
        if count != 1:
            raise StopsError(f"{deck}: {count} transient lines with a maximum step, not one")
        path.write_text(text)


def rerun(spec, step, out):
    runs = stopped_runs(spec)
    if not runs:
        print(f"no stopped run in {spec}")
        return 0
    out.mkdir(parents=True, exist_ok=True)
    copy = out / "tree"
    tree_with_step(copy, step)
    started = []
    for bench, corner, parameters, time in runs:
        name = "_".join([bench, corner] + [f"{key}_{value}" for key, value in parameters.items()])
        print(f"{bench} {corner} {parameters or ''} stopped at {time:g} s: rerun with a {step} step as {name}", flush=True)
        command = ["signoff", "sim", "signoff/taimag.toml", bench, "--corner", corner, "--out", str((out / name).resolve())]
        for key, value in parameters.items():
            command += ["--at", f"{key}={value}"]
        log = open(out / f"{name}.log", "w")
        started.append((name, log, subprocess.Popen(command, cwd=copy, stdout=log, stderr=subprocess.STDOUT)))
    status = 0
    for name, log, process in started:
        process.wait()
        log.close()
        lines = (out / f"{name}.log").read_text(errors="replace").splitlines()
        print(f"{name}: signoff sim exited with {process.returncode}")
        for line in lines:
            if KEPT.match(line):
                print(f"  {line}")
        status |= process.returncode != 0 and not any(line.startswith("row ") for line in lines)
    return int(status)


def main(arguments):
    if len(arguments) != 3:
        print("usage: python -m taimag.stops SPEC_FOLDER STEP OUT_FOLDER", file=sys.stderr)
        return 2
    try:
        return rerun(Path(arguments[0]), arguments[1], Path(arguments[2]))
    except StopsError as problem:
        print(f"stops: {problem}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
