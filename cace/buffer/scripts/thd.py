import importlib.util
import os
import subprocess

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", "..", ".."))
THD_FFT = os.path.join(ROOT, "benches", "buffer", "thd_fft.tcl")

spec = importlib.util.spec_from_file_location("buffer_figures", os.path.join(HERE, "figures.py"))
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


# The thd bench's post script in signoff/buffer.toml, our own DFT of the
# deck's record. It reads the deck's log as run.log, signoff's name for it.
def own_dft(folder):
    log = os.path.join(folder, "run.log")
    if not os.path.lexists(log):
        os.symlink("ngspice_stdout.out", log)
    result = subprocess.run(["tclsh", THD_FFT, folder], capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0:
        raise ValueError(result.stderr.strip() or f"thd_fft.tcl exited with {result.returncode}")
    return figures.read_figures(result.stdout)


def postprocess(results, conditions):
    read = figures.postprocess(results, conditions)
    read.update(own_dft(conditions["simpath"]))
    return read
