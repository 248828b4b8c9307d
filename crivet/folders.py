import os
import shutil
from contextlib import contextmanager
from pathlib import Path


@contextmanager
def staged(folder):
    """A fresh folder that takes the place of folder once the block ends without an error. After an error it stays
    as NAME.partial beside folder, with the runs that led to the error, and folder keeps what an earlier run wrote."""
    folder = Path(folder)
    if folder.exists() and not folder.is_dir():
        raise NotADirectoryError(20, "not a folder", str(folder))
    partial = folder.with_name(folder.name + ".partial")
    shutil.rmtree(partial, ignore_errors=True)
    partial.mkdir(parents=True)
    yield partial
    shutil.rmtree(folder, ignore_errors=True)
    os.replace(partial, folder)
