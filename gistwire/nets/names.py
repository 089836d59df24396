import re

_ESCAPED = re.compile(r"\\([^A-Za-z0-9_])")


def normalise(name):
    """One spelling of a net or port name from Verilog, SPEF or OpenSTA: baud[0] for \\baud[0] and baud\\[0\\]."""
    text = name.strip()
    if text.startswith("\\"):
        text = text[1:]
    return _ESCAPED.sub(r"\1", text)


def pin_name(spef_pin, delimiter=":"):
    text = spef_pin.strip()
    end = len(text)
    while (position := text.rfind(delimiter, 0, end)) >= 0:
        # an escaped delimiter belongs to the name
        backslashes = position - len(text[:position].rstrip("\\"))
        if backslashes % 2 == 0:
            return normalise(text[:position]), normalise(text[position + len(delimiter):])
        end = position
    return None, normalise(text)
