import os
from pathlib import Path


def kit_file(*parts):
    return Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", *parts)


def edited_copy(tmp_path, source, old, new, count=-1):
    """A copy of a kit file with old replaced by new, count times (every time with -1)."""
    text = source.read_text()
    assert old in text
    copy = tmp_path / source.name
    copy.write_text(text.replace(old, new, count))
    return copy
