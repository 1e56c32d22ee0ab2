import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The kit's models need the HSPICE compatibility mode, as in signoff's own runs.
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"

# Far above what a bench needs, so only a run that has lost its way meets it.
DEFAULT_MAX_POINTS = 200_000

_INCLUDE = re.compile(r"^(\s*\.include\s+)(\"?)((?:cells|benches)/[^\s\"]+)\2\s*$", re.IGNORECASE)

_ROOTED = re.compile(r"\$ROOT/([^\s\"'\]]+)")

# ngspice exits 0 after most failures inside a control section, so its log is read too.
_FAILURE = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|simulation interrupted|timestep too small"
    r"|is not available or has zero length|no such vector|cannot open shared library|failed to load",
    re.IGNORECASE,
)


class SpiceRunError(RuntimeError):
    pass


def signoff_files():
    """The corner header and the cell netlist that signoff hands a command bench."""
    paths = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise SpiceRunError(f"{name} is not set, so this runs only as a signoff command bench")
        paths.append(Path(value))
    return paths


def compose(deck_text, header, netlist, root=ROOT, max_points=DEFAULT_MAX_POINTS):
    """A run deck: the bench's title, the corner header and the cell netlist, then the bench's body.

    The body's includes of cells/ and benches/ and every $ROOT are resolved from the project root,
    and each file they name must exist.
    The stop after max_points accepted timepoints is set before the bench's own control section.
    """
    lines = deck_text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise SpiceRunError("the deck has no title line")
    root = Path(root).resolve()

    body = []
    for line in lines[1:]:
        match = _INCLUDE.match(line)
        if match:
            path = root / match.group(3)
            if not path.is_file():
                raise SpiceRunError(f"the deck includes {match.group(3)}, which is not in {root}")
            line = f"{match.group(1)}{path}"
        for name in _ROOTED.findall(line):
            if not (root / name).exists():
                raise SpiceRunError(f"the deck names $ROOT/{name}, which is not in {root}")
        body.append(line.replace("$ROOT", str(root)))

    if max_points < 1:
        raise SpiceRunError(f"the timepoint limit must be at least 1, not {max_points}")
    head = [lines[0]]
    for path in (header, netlist):
        if path is not None:
            path = Path(path).resolve()
            if not path.is_file():
                raise SpiceRunError(f"{path}: no such file to include")
            head.append(f".include {path}")
    head += [".control", f"stop after {int(max_points)}", ".endc"]
    return "\n".join(head + body) + "\n"


def run_deck(deck, folder, header=None, netlist=None, outputs=(), root=ROOT,
             max_points=DEFAULT_MAX_POINTS, name="run", ngspice="ngspice"):
    """Compose folder/NAME.sp from a bench deck, run ngspice on it there and return its log text.

    Raises SpiceRunError when ngspice exits non-zero, writes an error line, stops at the timepoint
    limit, or leaves any of outputs (names in folder) missing or empty.
    """
    folder = Path(folder)
    deck = Path(deck)
    if not deck.is_file():
        raise SpiceRunError(f"{deck}: no such deck")
    if not folder.is_dir():
        raise SpiceRunError(f"{folder}: no such run folder")
    program = shutil.which(ngspice)
    if program is None:
        raise SpiceRunError(f"{ngspice} is not installed")

    text = compose(deck.read_text(), header, netlist, root, max_points)
    run_file = folder / f"{name}.sp"
    log_file = folder / f"{name}.log"
    run_file.write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)

    # An output left by an earlier run must not pass for this one's.
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_file, "w") as log:
        result = subprocess.run([program, "-b", run_file.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
    log_text = log_file.read_text(errors="replace")

    if result.returncode != 0:
        raise SpiceRunError(
            f"ngspice exited with {result.returncode} on {run_file} ({_first_failure(log_text)})"
        )
    failure = _first_failure(log_text, default=None)
    if failure is not None:
        if "interrupted" in failure.lower() and "condition met: stop" in log_text:
            failure = f"the run reached its limit of {max_points} timepoints"
        raise SpiceRunError(f"{run_file}: {failure}")
    for output in outputs:
        path = folder / output
        if not path.is_file():
            raise SpiceRunError(f"{run_file} wrote no {output}")
        if path.stat().st_size == 0:
            raise SpiceRunError(f"{run_file} left {output} empty")
    return log_text


def _first_failure(log_text, default="no error line in its log"):
    for line in log_text.splitlines():
        if _FAILURE.search(line):
            return line.strip()
    return default
