"""Generated sections of the documents."""

from pathlib import Path


def insert(path, begin, end, text, error):
    """Put text between the one begin line and the one end line after it, raising error where they are not."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such document")
    old = path.read_text()
    if old.count(begin) != 1 or old.count(end) != 1 or old.index(begin) > old.index(end):
        raise error(f"{path}: needs one '{begin}' line before one '{end}' line")
    head, rest = old.split(begin)
    _, tail = rest.split(end)
    path.write_text(f"{head}{begin}\n{text}{end}{tail}")
