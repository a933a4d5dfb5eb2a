import math
import re
from pathlib import Path

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class Unreadable(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise Unreadable(f"{path}: {error.strerror}") from None


def number(text, where):
    if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
        raise Unreadable(f"{where}: cannot read the number '{text}'")
    return float(text)
