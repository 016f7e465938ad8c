import sys

from taimag import bitstream, model_bench
from taimag.model import dc_mean
from taimag.model_bench import BenchError, environment, number, report

DECK = "benches/modulator.sp"
RECORD = "modulator.data"
DECK_FIGURES = ("power_mw", "chop_period_clocks", "cfia_cm_reset_mv")
AGREEMENT_CORNERS = ("tt", "slow_hot")


def polarity():
    value = number("POLARITY")
    if value not in (1.0, -1.0):
        raise BenchError(f"SIGNOFF_POLARITY = {value:g}, not +1 or -1")
    return value


def record_figures(path, sign):
    try:
        record = bitstream.read_record(str(path))
        found = bitstream.polarity_of(record)
        if found != sign:
            raise BenchError(f"{path.name}: polarity {found:g}, the run asked for {sign:g}")
        mean, error = bitstream.mean_of(record)
        lead = bitstream.lead_in(record)
    except bitstream.BitstreamError as problem:
        raise BenchError(f"modulator: {problem}")
    return mean, error, lead


def whole_circuit(folder, sign):
    # remove an earlier record, so that its mean can't stand for this run's
    record = folder / RECORD
    record.unlink(missing_ok=True)
    deck = model_bench.compose("modulator", model_bench.body_of(DECK, folder), [f".param polarity={sign:g}"])
    run = model_bench.run_deck("modulator", deck, folder)

    # the deck prints its figures only from a run that reached its stop time
    figures = {name: model_bench.figure(run, "modulator", name) for name in DECK_FIGURES}
    mean, error, lead = record_figures(record, sign)
    for name in DECK_FIGURES:
        report(name, figures[name])
    report("mean", mean)
    report("err_pct", error)
    report("bs_lead_ns", lead * 1e9)
    model_bench.report_cost("modulator", run)
    return mean


def agreement(folder, volts, transistor):
    parameters = model_bench.block_figures(folder)
    model = dc_mean(parameters, volts, settle=model_bench.SETTLE, noise=False)
    report("model_mean", model)
    report("agree_pct", 100 * (model - transistor))


def modulator_figures(folder):
    sign = polarity()
    volts = sign * number("VEXC") * number("DR_FS")
    compared = environment("CORNER") in AGREEMENT_CORNERS
    transistor = whole_circuit(folder, sign)

    # run the block decks only where model_agree reads, since a failed one voids the whole run
    if compared:
        agreement(folder, volts, transistor)


if __name__ == "__main__":
    sys.exit(model_bench.run_bench("modulator bench", modulator_figures))
