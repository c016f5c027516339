# ---------------------------------------------------------------------------
# device_merge.py   parallel transistor fingers of an extracted netlist as one device
# ---------------------------------------------------------------------------
#
# The extraction writes every finger of a drawn transistor as a device of its
# own: the OTA's input pair alone is 112 PSP instances on four nets. Fingers
# with the same four nets and the same instance parameters carry the same
# currents and charges, so they are written once with the kit's multiplier m,
# which scales the PSP device's currents, charges and noise. A device whose
# four terminals are one net (a tied-off dummy) carries nothing and is left
# out. No other line changes, and the parasitic capacitors stay as extracted.
#
# A mismatch sample keeps every finger: the kit draws width and length
# mismatch once per instance, so a merged device would take one draw for all
# its fingers.

import collections
import re

# kit transistors whose subcircuits take the multiplier m
MERGED_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
TERMINALS = 4

MISMATCH_LIB = re.compile(r"(?im)^\s*\.lib\s+\S+\s+\S*_mismatch\s*$")


class MergeError(ValueError):
    pass


def is_mismatch_header(text):
    """True for a sign-off header that loads the kit's mismatch sections."""
    return bool(MISMATCH_LIB.search(text))


def logical_lines(text):
    """Physical lines joined at their '+' continuations."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise MergeError("continuation line before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _instance(words):
    """(terminals, model, parameters) of a merged-model instance line, or None."""
    split = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if split < 2:
        return None
    model = words[split - 1].lower()
    if model not in MERGED_MODELS:
        return None
    terminals = tuple(words[1:split - 1])
    if len(terminals) != TERMINALS:
        raise MergeError(f"{words[0]}: {len(terminals)} terminals for {model}")
    parameters = []
    multiplier = 1.0
    for word in words[split:]:
        if "=" not in word:
            raise MergeError(f"{words[0]}: unreadable parameter {word!r}")
        key, value = word.split("=", 1)
        if key.lower() == "m":
            try:
                multiplier = float(value)
            except ValueError as error:
                raise MergeError(f"{words[0]}: multiplier {value!r} is not a number") from error
        else:
            parameters.append(f"{key}={value}")
    return terminals, words[split - 1], tuple(parameters), multiplier


def merge(text):
    """The netlist with parallel identical fingers merged; returns (text, counts)."""
    out = []
    body = None
    counts = {"merged": 0, "dropped": 0, "subckts": 0}
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if body is not None:
                raise MergeError("nested .subckt")
            body = []
            groups = collections.OrderedDict()
            out.append(line)
            continue
        if head == ".ends":
            if body is None:
                raise MergeError(".ends without .subckt")
            for entry in body:
                if isinstance(entry, tuple):
                    name, key = entry
                    terminals, model, parameters = key
                    multiplier = groups[key]
                    m_word = [] if multiplier == 1 else [f"m={multiplier:g}"]
                    out.append(" ".join([name, *terminals, model, *parameters, *m_word]))
                else:
                    out.append(entry)
            out.append(line)
            counts["subckts"] += 1
            body = None
            continue
        if body is None or not words or head[0] != "x":
            (out if body is None else body).append(line)
            continue
        found = _instance(words)
        if found is None:
            body.append(line)
            continue
        terminals, model, parameters, multiplier = found
        if len(set(terminals)) == 1:
            counts["dropped"] += 1
            continue
        key = (terminals, model, parameters)
        if key in groups:
            groups[key] += multiplier
            counts["merged"] += 1
        else:
            groups[key] = multiplier
            body.append((words[0], key))
    if body is not None:
        raise MergeError(".subckt without .ends")
    if not counts["subckts"]:
        raise MergeError("no subcircuit in the netlist")
    return "\n".join(out) + "\n", counts
