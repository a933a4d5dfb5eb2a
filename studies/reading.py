import math
import os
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


def source(path):
    """The commit that run.sh found when it started, with 'with changes' for a changed tree."""
    text = read(path).strip()
    if not re.fullmatch(r"[0-9a-f]{7,40}( with changes)?", text):
        raise Unreadable(f"{path}: expected a commit, and 'with changes' for a changed tree")
    return text


def write_whole(path, text):
    """Writes the file whole or not at all."""
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)


def timing(path, keys):
    """The whole numbers of a run's timing file, one line for each of keys."""
    values = {}
    for line in read(path).splitlines():
        fields = line.split()
        if len(fields) != 2 or not fields[1].isdigit():
            raise Unreadable(f"{path}: cannot read '{line}'")
        values[fields[0]] = int(fields[1])
    if sorted(values) != sorted(keys):
        raise Unreadable(f"{path}: expected {', '.join(keys[:-1])} and {keys[-1]}")
    return values
