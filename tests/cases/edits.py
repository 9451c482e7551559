from pathlib import Path


def edited(source, folder, *edits):
    """A copy of the text file source in folder, changed.toml, with each (old, new) made;
    each old must occur exactly once."""
    text = Path(source).read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = Path(folder) / "changed.toml"
    path.write_text(text)
    return path
