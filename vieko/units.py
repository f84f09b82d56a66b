import re

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[av]?\s*$")


def spice_number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    value = float(match.group(1))
    return value * SUFFIXES[match.group(2)] if match.group(2) else value
