# Finger merge of an extracted netlist
import argparse
import sys
from collections import OrderedDict

JUNCTION = ("ad", "as", "pd", "ps")


class ExtractionError(ValueError):
    pass


def parse_device(words):
    """(name, nets, model, {parameter: text}) of one instance line split into words."""
    model_index = next((index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
    if model_index is None:
        raise ExtractionError("no kit model on %r" % " ".join(words))
    parameters = OrderedDict()
    for word in words[model_index + 1:]:
        if "=" not in word:
            raise ExtractionError("unreadable parameter %r on %s" % (word, words[0]))
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    return words[0], words[1:model_index], words[model_index], parameters


SCALES = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9),
          ("p", 1e-12), ("f", 1e-15))


def number(parameters, key, name):
    """Value of KEY with its SPICE scale suffix applied (Magic writes a large perimeter as 1.99k)."""
    text = parameters.get(key, "0").lower()
    for suffix, scale in SCALES:
        if text.endswith(suffix):
            text, factor = text[:-len(suffix)], scale
            break
    else:
        factor = 1.0
    try:
        return float(text) * factor
    except ValueError:
        raise ExtractionError("%s=%s of %s is not a number" % (key, parameters[key], name))


def merge_fingers(text):
    """TEXT with the parallel fingers of every transistor joined into one instance with m.

    Fingers merge when they share model, gate, body, width and length and connect the
    same two nets in either orientation. Each net keeps the junction area and perimeter
    that its fingers gave it, so the merged instance carries the mean per finger. The
    count goes into both m and the kit's mult, so mismatch averages over the fingers.
    """
    lines = text.replace("\n+", " ").splitlines()
    out = []
    groups = OrderedDict()
    inside = False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = True
        if words and words[0].lower() == ".ends":
            out.extend(merged_lines(groups))
            groups = OrderedDict()
            inside = False
        if not (inside and words and words[0][0] in "Xx" and any("fet_" in word for word in words)):
            out.append(line)
            continue
        name, nets, model, parameters = parse_device(words)
        if len(nets) != 4:
            raise ExtractionError("transistor %s has %d nets" % (name, len(nets)))
        for key in ("m", "mult"):
            if key in parameters and number(parameters, key, name) != 1.0:
                raise ExtractionError("transistor %s is already multiplied (%s=%s)" % (name, key, parameters[key]))
        drain, gate, source, body = nets
        key = (model, frozenset((drain, source)), gate, body, parameters.get("w"), parameters.get("l"))
        group = groups.setdefault(key, {"name": name, "nets": nets, "model": model, "parameters": parameters,
                                        "count": 0, "area": {}, "perimeter": {}})
        group["count"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + number(parameters, area, name)
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + number(parameters, perimeter, name)
    if inside:
        raise ExtractionError("subcircuit without .ends")
    return "\n".join(out) + "\n"


def merged_lines(groups):
    lines = []
    for group in groups.values():
        drain, gate, source, body = group["nets"]
        count = group["count"]
        parameters = OrderedDict(group["parameters"])
        parameters["ad"] = "%.9g" % (group["area"][drain] / count)
        parameters["pd"] = "%.9g" % (group["perimeter"][drain] / count)
        if source != drain:
            parameters["as"] = "%.9g" % (group["area"][source] / count)
            parameters["ps"] = "%.9g" % (group["perimeter"][source] / count)
        else:
            parameters["ad"] = parameters["as"] = "%.9g" % (group["area"][drain] / count / 2)
            parameters["pd"] = parameters["ps"] = "%.9g" % (group["perimeter"][drain] / count / 2)
        parameters.pop("m", None)
        parameters.pop("mult", None)

        # Give the kit's mismatch term the fingers' whole area too: it divides by
        # sqrt(l w mult), and m alone would give every finger one shared draw
        if count > 1:
            parameters["m"] = parameters["mult"] = "%d" % count
        words = [group["name"]] + list(group["nets"]) + [group["model"]]
        words += ["%s=%s" % item for item in parameters.items()]
        lines.append(" ".join(words))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="join the parallel fingers of an extracted netlist")
    parser.add_argument("source", help="netlist as Magic extracted it, one instance a finger")
    parser.add_argument("target", help="netlist to write")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            text = merge_fingers(handle.read())
    except (OSError, ExtractionError) as error:
        print("extraction: %s" % error, file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write(text)
    before = sum(1 for line in open(args.source) if line[:1] in "Xx" and "fet_" in line)
    after = sum(1 for line in text.splitlines() if line[:1] in "Xx" and "fet_" in line)
    print("extraction: %d transistor fingers joined into %d instances" % (before, after))
    return 0


if __name__ == "__main__":
    sys.exit(main())
