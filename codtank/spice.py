import os
import pathlib
import shutil

# One thread a run, because the kit's models otherwise take about two cores each; the
# parallelism comes from separate runs.
THREAD_LINE = "set num_threads=1"


def prepare(folder, kit=None):
    """A run folder holding the kit's .spiceinit with the thread limit appended."""
    from codtank import tables

    spiceinit, _, _ = tables.kit_paths(kit or tables.KIT)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write(f"\n{THREAD_LINE}\n")
    return folder


def environment(folder, kit=None):
    from codtank import tables

    return dict(os.environ, PDK=kit or tables.KIT, HOME=str(folder), OMP_NUM_THREADS="1")
