# ============================================================================
# spicerun.py  Headers, netlists, kit cells and ngspice runs for benches
# ============================================================================

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

TROUBLE = re.compile(r"(?mi)^.*(?:\berror\b|timestep too small|simulation\(s\) aborted|singular matrix"
                     r"|no such vector|unknown parameter|unknown subckt|could not find|can't find).*$")

# Lines of ngspice's rusage report that the benches keep
STATISTICS = {"accepted": "Accepted timepoints", "rejected": "Rejected timepoints",
              "iterations": "Transient iterations", "analysis_s": "Transient analysis time",
              "load_s": "Transient load time", "factor_s": "Transient factor time",
              "solve_s": "Transient solve time", "equations": "Circuit Equations"}


class SpiceError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------------

def kit_file(*parts):
    return Path(os.environ["PDK_ROOT"], "sky130A", *parts)


def own_header(folder, process, vdd, temperature):
    """A header for a run outside signoff. The resistor and capacitor corners stay typical."""
    path = Path(folder) / "header.spice"
    kit = kit_file("libs.tech/combined/sky130.lib.spice")
    path.write_text(f".lib {kit} {process}\n.temp {temperature}\n.param vdd={vdd}\n.options reltol=1e-3\n")
    return path


def own_netlist(folder, cells):
    """The schematics of the named blocks, one file."""
    path = Path(folder) / "cells.spice"
    path.write_text("".join((ROOT / "circuits" / f"{name}.sp").read_text() for name in cells))
    return path


def cut_subcircuits(text, names, source="the netlist"):
    """The named subcircuits of a netlist, each from its .subckt line to its .ends line."""
    parts = []
    for name in names:
        match = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends[^\n]*", text)
        if not match:
            raise SpiceError(f"{source} has no subcircuit {name}")
        parts.append(match[0])
    return parts


def kit_cells(names, folder, file="stand_in_cells.spice"):
    """The kit's standard cells of the given names, written into folder."""
    library = kit_file("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    path = Path(folder) / file
    path.write_text("\n".join(cut_subcircuits(library.read_text(), names, "the kit")) + "\n")
    return path


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def statistics(log):
    """ngspice's rusage figures in a log, the last report of each."""
    found = {}
    for key, label in STATISTICS.items():
        values = re.findall(rf"(?m)^{label} = ([-+0-9.eE]+)", log)
        if values:
            found[key] = float(values[-1])
    return found


def run(folder, name, text, outputs=(), share=False):
    """Writes deck name into folder and runs it there in batch mode.

    The log goes beside the deck as a .log file. A non-zero exit, an error
    line or a missing output raises SpiceError. Returns the log and the CPU
    seconds of this ngspice process alone.

    With share, a run whose deck and input files are the same as those of an
    earlier run is not simulated again: its log and output files are copied
    from the shared store (see shared_run), and the CPU seconds are 0.
    """
    if share:
        return shared_run(Path(folder), name, text, outputs)
    folder = Path(folder)
    log_path = folder / (Path(name).stem + ".log")
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / name).write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)

    # The process's own rusage, because benches run decks from several threads.
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", name], cwd=folder, stdout=log_file,
                                   stderr=subprocess.STDOUT, text=True)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log = log_path.read_text(errors="replace")
    cpu = usage.ru_utime + usage.ru_stime

    trouble = TROUBLE.findall(log)
    missing = [output for output in outputs if not (folder / output).is_file()]
    if process.returncode != 0 or trouble or missing:
        raise SpiceError(f"ngspice failed on {name} (exit {process.returncode}, {trouble[:2]}, missing {missing}); "
                         f"see {log_path}")
    return log, cpu


# ----------------------------------------------------------------------------
# Shared runs
# ----------------------------------------------------------------------------
# The lane, model and modes benches train on the same pulse, PRBS and plant
# decks at a corner, each in its own run folder. A deck run with share=True
# is stored under SHARED by a key made of everything that ngspice reads: the
# deck's text, with each input file it names replaced by the key of that
# file's text and its own folder by a placeholder, the ngspice version and
# .spiceinit. Full-line comments are left out of the key, since the netlist
# that signoff writes for each bench starts with the bench's name. Files
# under the kit's root are keyed by their path. A run is reused only when
# every byte that reaches ngspice is the same, so a changed circuit, header
# or corner always runs again. A lock on each key makes a bench that needs
# a run another bench has started wait for it instead of running it twice.

SHARED = ROOT / "build" / "spice_shared"
OUTPUT_COMMANDS = re.compile(r"(?mi)^\s*(?:wrdata|write|wrs2p)\s+(\S+)")
PATH_TOKEN = re.compile(r"(?<![\w.])(/[^\s\"'\]\[(),]+)")
_file_keys = {}
_version = []


def ngspice_version():
    if not _version:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
        _version.append(done.stdout.strip())
    return _version[0]


def text_key(text, folder, skip=()):
    """Key of a deck's or netlist's text: comments out, inputs by their own keys."""
    lines = [line for line in text.splitlines() if not line.lstrip().startswith("*")]
    kit = os.environ.get("PDK_ROOT", "/nonexistent")

    def replace(match):
        path = match[1]
        if path in skip or path.startswith(kit) or not Path(path).is_file():
            return path.replace(str(folder), "<folder>")
        return "<file " + file_key(path) + ">"

    normal = PATH_TOKEN.sub(replace, "\n".join(lines))
    return hashlib.sha256(normal.encode()).hexdigest()


def file_key(path):
    path = str(Path(path).resolve())
    stat = os.stat(path)
    memo = (path, stat.st_mtime_ns, stat.st_size)
    if memo not in _file_keys:
        _file_keys[memo] = text_key(Path(path).read_text(errors="replace"), Path(path).parent)
    return _file_keys[memo]


def shared_run(folder, name, text, outputs):
    folder = folder.resolve()
    written = [(folder / path).resolve() for path in OUTPUT_COMMANDS.findall(text)]
    if any(not path.is_relative_to(folder) for path in written):
        raise SpiceError(f"{name} writes outside its folder, which a shared run can't copy")
    names = set(outputs) | {str(path.relative_to(folder)) for path in written}
    for output in names:
        (folder / output).unlink(missing_ok=True)
    key = hashlib.sha256("\n".join([ngspice_version(), SPICEINIT, name, " ".join(sorted(names)),
                                     text_key(text, folder, {str(folder / n) for n in names})]).encode()).hexdigest()

    SHARED.mkdir(parents=True, exist_ok=True)
    store = SHARED / key
    log_name = Path(name).stem + ".log"
    with open(SHARED / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (store / "done").is_file():
            (folder / name).write_text(text)
            for output in names:
                shutil.copyfile(store / output, folder / output)
            origin = (store / "done").read_text().strip()
            log = f"* spicerun: the same deck and inputs ran in {origin}; its log follows\n" + \
                (store / log_name).read_text(errors="replace")
            (folder / log_name).write_text(log)
            return log, 0.0
        log, cpu = run(folder, name, text, outputs=tuple(sorted(names)))
        partial = SHARED / f"{key}.partial"
        shutil.rmtree(partial, ignore_errors=True)
        partial.mkdir()
        for output in names:
            (partial / output).parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(folder / output, partial / output)
        shutil.copyfile(folder / log_name, partial / log_name)
        (partial / "done").write_text(f"{folder / name}\n")
        shutil.rmtree(store, ignore_errors=True)
        partial.rename(store)
        return log, cpu
