import errno
import os
import shutil
import tempfile
from contextlib import contextmanager, suppress
from pathlib import Path


def _check_way(directory: Path, names) -> None:
    if directory.exists() and not directory.is_dir():
        raise NotADirectoryError(errno.ENOTDIR, "a file is in the way of the output folder", str(directory))
    for name in names:
        if (directory / name).is_dir():
            raise IsADirectoryError(errno.EISDIR, "a folder is in the way of an output file", str(directory / name))


def _remove(folders) -> None:
    for folder in reversed(folders):
        with suppress(OSError):
            folder.rmdir()


def _umask() -> int:
    mask = os.umask(0)
    os.umask(mask)
    return mask


@contextmanager
def staged(directory, names):
    """Yield an empty folder beside directory to write the named files into, then move them into directory.

    A run replaces the files of an earlier run under the same names and keeps every other file in
    directory. A failure removes the folder and leaves directory as it was.
    """
    directory = Path(directory)
    names = list(names)
    _check_way(directory, names)
    real = directory.resolve()
    made = [parent for parent in reversed(real.parents) if not parent.exists()]
    try:
        for parent in made:
            parent.mkdir()
        stage = Path(tempfile.mkdtemp(dir=real.parent, prefix=f".{real.name}."))
    except OSError as error:
        _remove(made)
        raise OSError(error.errno, error.strerror, str(directory)) from None

    try:
        # mkdtemp makes the folder private, and it becomes the output folder when there is none yet
        os.chmod(stage, 0o777 & ~_umask())
        yield stage
        _check_way(directory, names)
        if real.is_dir():
            # every target was checked just above, so no move is expected to fail after the first
            for name in names:
                os.replace(stage / name, real / name)
            stage.rmdir()
        else:
            os.rename(stage, real)
    except BaseException as error:
        shutil.rmtree(stage, ignore_errors=True)
        _remove(made)
        if isinstance(error, OSError) and error.filename and Path(error.filename).is_relative_to(stage):
            raise OSError(error.errno, error.strerror, str(directory / Path(error.filename).relative_to(stage))) from None
        raise
