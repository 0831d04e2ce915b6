"""One ngspice run in batch mode, in its own folder, on one thread."""

import os
import subprocess

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def run(folder, name, deck, spiceinit=SPICEINIT, error=RuntimeError):
    """Write the deck into folder, run it and return its log; fail on a non-zero exit."""
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / name).write_text(deck)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(log)
    if result.returncode != 0:
        raise error(f"{folder}: ngspice exited {result.returncode}")
    return log
