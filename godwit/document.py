"""Generated sections of the documents."""

import os
import tempfile
from pathlib import Path


def compose(path, begin, end, text, error):
    """The document with text between the one begin line and the one end line after it, raising error where
    they are not."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such document")
    old = path.read_text()
    if old.count(begin) != 1 or old.count(end) != 1 or old.index(begin) > old.index(end):
        raise error(f"{path}: needs one '{begin}' line before one '{end}' line")
    head, rest = old.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{text}{end}{tail}"


def insert(path, begin, end, text, error):
    """Put text between the markers of a document, replacing the whole file at once."""
    publish({Path(path): compose(path, begin, end, text, error)})


def publish(outputs):
    """Make every output as a temporary file beside its target, then rename them all into place.

    An output is the text or bytes of the file, or a function that writes a given path. Where any output fails,
    every temporary file is removed and no target changes.
    """
    made = []
    try:
        for path, content in outputs.items():
            path = Path(path)
            path.parent.mkdir(parents=True, exist_ok=True)
            handle, temporary = tempfile.mkstemp(prefix=f".{path.stem}.", suffix=path.suffix, dir=path.parent)
            os.close(handle)
            made.append((Path(temporary), path))
            if isinstance(content, str):
                Path(temporary).write_text(content)
            elif isinstance(content, bytes):
                Path(temporary).write_bytes(content)
            else:
                content(Path(temporary))
            if path.exists():
                os.chmod(temporary, path.stat().st_mode & 0o7777)
            else:
                os.chmod(temporary, 0o666 & ~_umask())
    except BaseException:
        for temporary, _ in made:
            temporary.unlink(missing_ok=True)
        raise
    for temporary, path in made:
        os.replace(temporary, path)
    return [path for _, path in made]


def _umask():
    mask = os.umask(0)
    os.umask(mask)
    return mask
