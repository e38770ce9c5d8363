# ============================================================================
# spicerun.py  Headers, netlists, kit cells and ngspice runs for benches
# ============================================================================

import os
import re
import subprocess
import threading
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


def mismatch_header(text, seed):
    """A header's text with the kit's mismatch switched on, drawn from seed.

    A sign-off header lists the kit's model files and sets MC_MM_SWITCH and
    the seed itself. An own_header header loads a kit section, whose _mm
    twin holds the same models with mismatch on.
    """
    switch = re.compile(r"(?mi)^(\.param\s+MC_MM_SWITCH\s*=\s*)\S+[ \t]*$")
    option = re.compile(r"(?mi)^(\.options?\s.*?\bseed\s*=\s*)\d+")
    section = re.compile(r"(?mi)^(\.lib\s+(\S*sky130\.lib\.spice)\s+)(\w+)[ \t]*$")
    switches, options, sections = len(switch.findall(text)), len(option.findall(text)), section.findall(text)
    if options > 1:
        raise SpiceError(f"the header sets the seed {options} times")

    # sign-off form
    if switches == 1 and not sections:
        if options != 1:
            raise SpiceError("the header switches mismatch with MC_MM_SWITCH but sets no seed (.option seed=N)")
        return option.sub(rf"\g<1>{seed}", switch.sub(r"\g<1>1", text))

    # own_header form
    if len(sections) == 1 and switches == 0:
        library, name = sections[0][1], sections[0][2]
        twin = name if name.lower().endswith("_mm") else f"{name}_mm"
        try:
            library_text = Path(library).read_text(errors="replace")
        except OSError as error:
            raise SpiceError(f"the header's model library can't be read: {error}") from None
        if not re.search(rf"(?mi)^\.lib\s+{twin}\s*$", library_text):
            raise SpiceError(f"{library} has no section {twin}")
        text = section.sub(rf"\g<1>{twin}", text)
        if options:
            return option.sub(rf"\g<1>{seed}", text)
        return text.rstrip("\n") + f"\n.option seed={seed}\n"

    raise SpiceError("the header has neither one .param MC_MM_SWITCH line nor one .lib section of the kit, "
                     "so no mismatch sample can be drawn from it")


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


def write_spiceinit(folder):
    """ngspice's init file in folder, renamed over the old one.

    A plain rewrite empties the file first, so an ngspice starting beside it
    in the same folder could read it empty or cut short.
    """
    folder = Path(folder)
    temporary = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    temporary.write_text(SPICEINIT)
    os.replace(temporary, folder / ".spiceinit")


def run(folder, name, text, outputs=()):
    """Writes deck name into folder and runs it there in batch mode.

    The log goes beside the deck as a .log file. A non-zero exit, an error
    line or a missing output raises SpiceError. Returns the log and the CPU
    seconds of this ngspice process alone.
    """
    folder = Path(folder)
    log_path = folder / (Path(name).stem + ".log")
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / name).write_text(text)
    write_spiceinit(folder)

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
