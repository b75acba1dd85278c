import os
import pathlib
import shutil

from codtank.kit import KIT, kit_paths

# One thread a run, because the kit's models otherwise take about two cores each; the
# parallelism comes from separate runs.
THREAD_LINE = "set num_threads=1"


def prepare(folder, kit=None):
    """A run folder holding the kit's .spiceinit with the thread limit appended."""
    spiceinit, _, _ = kit_paths(kit or KIT)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write(f"\n{THREAD_LINE}\n")
    return folder


def environment(folder, kit=None):
    return dict(os.environ, PDK=kit or KIT, HOME=str(folder), OMP_NUM_THREADS="1")
