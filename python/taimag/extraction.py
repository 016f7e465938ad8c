import re
import sys

MOS = re.compile(r"sg13_(lv|hv)_[np]mos$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
SHARES = ("as", "ad", "ps", "pd")


class ExtractionError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ExtractionError(f"unreadable value {text!r}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def device(line):
    words = line.split()
    named = [index for index, word in enumerate(words) if "=" not in word]
    model = named[-1]
    parameters = {}
    for word in words[model + 1:]:
        key, _, text = word.partition("=")
        if not key or not text:
            raise ExtractionError(f"unreadable parameter {word!r} in: {line}")
        parameters[key.lower()] = text
    return words[0], words[1:model], words[model], parameters


def merge(text):
    # parallel fingers share gate, bulk and the pair of drain and source nets; m copies of the
    # merged device, with the mean diffusion of each side, hold exactly the fingers' junctions
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ExtractionError("no .subckt in the netlist")
    output, groups = [], {}
    for line in lines:
        if line.startswith("+"):
            raise ExtractionError("continuation lines are not read; join them first")
        if not line[:1].lower() == "x":
            if line.lower().startswith(".ends"):
                output += [finish(group) for group in groups.values()]
                groups = {}
            output.append(line)
            continue
        name, nodes, model, parameters = device(line)
        if len(set(nodes)) == 1:
            continue
        if not MOS.match(model):
            output.append(line)
            continue
        if len(nodes) != 4:
            raise ExtractionError(f"a MOS needs four nets: {line}")
        for key in SHARES:
            if key not in parameters:
                raise ExtractionError(f"no {key} on {name}")
            value(parameters[key])
        drain, gate, source, bulk = nodes
        same = tuple(sorted((key, text) for key, text in parameters.items() if key not in SHARES + ("m",)))
        key = (model.lower(), gate, bulk, frozenset((drain, source)), same)
        groups.setdefault(key, []).append((name, nodes, model, parameters, line))
    if groups:
        raise ExtractionError("a .subckt has no .ends")
    return "\n".join(output) + "\n"


def finish(group):
    name, nodes, model, parameters, _ = group[0]
    if len(group) == 1:
        return group[0][4]
    drain = nodes[0]
    fingers = 0.0
    sums = dict.fromkeys(SHARES, 0.0)
    for _, other, _, values, _ in group:
        count = value(values.get("m", "1"))
        swapped = other[0] != drain
        for key in SHARES:
            side = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[key] if swapped else key
            sums[key] += count * value(values[side])
        fingers += count
    merged = dict(parameters)
    for key in SHARES:
        merged[key] = f"{sums[key] / fingers:.6g}"
    merged["m"] = f"{fingers:g}"
    words = [name, *nodes, model] + [f"{key}={text}" for key, text in merged.items()]
    return " ".join(words)


def main(arguments):
    if len(arguments) != 2:
        print("usage: python -m taimag.extraction EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = arguments
    try:
        with open(source) as handle:
            text = merge(handle.read())
    except (OSError, ExtractionError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
