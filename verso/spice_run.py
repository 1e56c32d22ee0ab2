import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = re.compile(r"^(\.include\s+)(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
ERROR_LINE = re.compile(r"^.*(\berror\b|timestep too small|simulation\(s\) aborted).*$", re.IGNORECASE | re.MULTILINE)


class SpiceError(RuntimeError):
    pass


def signoff_files():
    """The header and the cell netlist that signoff hands a command bench."""
    paths = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise SpiceError(f"{name} is not set")
        path = Path(value)
        if not path.is_file():
            raise SpiceError(f"{name} names {path}, which does not exist")
        paths.append(path)
    return paths


def compose(deck, header_files, root=ROOT):
    """A run deck: the bench's title, the header files, then its body with project paths made absolute."""
    text = Path(deck).read_text()
    title, _, body = text.partition("\n")
    # A leaf cell that the netlist already holds is dropped from the deck's own includes, as
    # signoff does for its decks, so the extracted array_core is the one simulated.
    defined = {name.lower() for path in header_files for name in SUBCKT.findall(Path(path).read_text())}
    if not title.strip() or title.lstrip().startswith("."):
        raise SpiceError(f"{deck} has no title line")

    def absolute(match):
        path = Path(match.group(2))
        if path.parent == Path("cells") and path.stem.lower() in defined:
            return f"* {match.group(0).strip()} is in the netlist"
        if not path.is_absolute():
            path = root / path
        if not path.is_file():
            raise SpiceError(f"{deck} includes {match.group(2)}, which does not exist")
        return f"{match.group(1)}{path}"

    body = INCLUDE.sub(absolute, body).replace("$ROOT", str(root))
    includes = "".join(f".include {path}\n" for path in header_files)
    return f"{title}\n{includes}{body}"


def run_deck(deck, folder, outputs=(), header_files=None, root=ROOT):
    """Run a bench deck in folder with ngspice in batch mode and check that it left its outputs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header_files = signoff_files() if header_files is None else header_files
    run = folder / "run.sp"
    run.write_text(compose(deck, header_files, root))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True, text=True, env=environment)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with {done.returncode} on {deck} (log {folder / 'run.log'})")
    errors = ERROR_LINE.findall(log)
    if errors:
        raise SpiceError(f"ngspice reported an error on {deck}: {errors[0].strip()}")
    for name in outputs:
        path = folder / name
        if not path.is_file() or path.stat().st_size == 0:
            raise SpiceError(f"{deck} left no {name} in {folder}")
    return log
