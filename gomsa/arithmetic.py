"""Pinned arithmetic: a gomsa command computes with the same machine code on every x86-64 machine.

Three libraries choose their code by the CPU that they run on. numpy picks its SIMD loops when it is imported,
OpenBLAS picks its kernels when it is loaded, and glibc picks the FMA, AVX or SSE2 build of exp, log, pow, sin and
their kin when a program starts (ngspice's device models call the same functions). Each choice moves the last
digits of a figure, and a study of hundreds of trials turns those digits into another search path and another
design. So every gomsa command sets the names below, unless the environment already sets them, before numpy is
imported, and starts itself again when glibc's setting is new, since glibc reads it only at a program's start.
The ngspice runs that a command starts inherit the same environment.

- numpy: every group that numpy 2.4 dispatches at run time is disabled, so that its baseline code (x86-64-v2)
  runs on every machine. numpy ignores a name that it does not know, with a warning that Python hides by default,
  so the names are numpy's own, and a test compares them with the dispatch list of the installed numpy.
- OpenBLAS (numpy's and scipy's copies): one thread and the Nehalem kernels, which need only x86-64-v2, as numpy
  does.
- glibc: the FMA, FMA4, AVX and AVX2 builds are masked, so that libm's SSE2 build runs on every machine.
"""

import os
import sys

NUMPY_DISPATCH = ("X86_V3", "X86_V4", "AVX512_ICL", "AVX512_SPR")
OPENBLAS_CORE = "Nehalem"
GLIBC_MASK = ("AVX", "AVX2", "FMA", "FMA4")

PINNED = {
    "NPY_DISABLE_CPU_FEATURES": " ".join(NUMPY_DISPATCH),
    "OPENBLAS_CORETYPE": OPENBLAS_CORE,
    "OPENBLAS_NUM_THREADS": "1",
    "OMP_NUM_THREADS": "1",
    "GLIBC_TUNABLES": "glibc.cpu.hwcaps=" + ",".join(f"-{name}" for name in GLIBC_MASK),
}


def missing(environment):
    """The pinned names that the environment does not set, with their values."""
    return {name: value for name, value in PINNED.items() if name not in environment}


def pin(argv):
    """Sets the pinned names that are missing. Starts `python -m gomsa argv` again when glibc's is among them;
    the new process finds every name set and goes on. Must run before numpy is imported."""
    if "numpy" in sys.modules:
        raise RuntimeError("gomsa: numpy was imported before the arithmetic was pinned")
    new = missing(os.environ)
    if "GLIBC_TUNABLES" in new:
        sys.stdout.flush()
        sys.stderr.flush()
        os.execve(sys.executable, [sys.executable, "-m", "gomsa", *argv], {**os.environ, **new})
    os.environ.update(new)


def report():
    """One line of what numpy and both OpenBLAS copies say they run, and glibc's setting."""
    import ctypes
    import glob

    import numpy
    import scipy
    from numpy._core import _multiarray_umath as umath

    dispatched = [name for name in umath.__cpu_dispatch__ if umath.__cpu_features__.get(name)]
    cores = []
    for package, symbol in ((numpy, "scipy_openblas_get_corename64_"), (scipy, "scipy_openblas_get_corename")):
        folder = os.path.join(os.path.dirname(os.path.dirname(package.__file__)), f"{package.__name__}.libs")
        libraries = glob.glob(os.path.join(folder, "libscipy_openblas*.so"))
        if len(libraries) != 1:
            raise RuntimeError(f"gomsa: {package.__name__}'s OpenBLAS not found in {folder}")
        function = getattr(ctypes.CDLL(libraries[0]), symbol)
        function.restype = ctypes.c_char_p
        cores.append(f"{package.__name__} {function().decode()}")
    return (f"arithmetic: numpy baseline {' '.join(umath.__cpu_baseline__)}, dispatched "
            f"{' '.join(dispatched) or 'none'}; OpenBLAS {', '.join(cores)}, "
            f"{os.environ.get('OPENBLAS_NUM_THREADS', 'unset')} thread; "
            f"GLIBC_TUNABLES {os.environ.get('GLIBC_TUNABLES', 'unset')}")


if __name__ == "__main__":
    # python -m gomsa.arithmetic COMMAND [ARGUMENT ...] runs COMMAND on the pinned arithmetic; the Makefile runs
    # pytest so, whose tests size and simulate in its own process
    if len(sys.argv) < 2:
        sys.exit("usage: python -m gomsa.arithmetic COMMAND [ARGUMENT ...]")
    os.execvpe(sys.argv[1], sys.argv[1:], {**os.environ, **missing(os.environ)})
