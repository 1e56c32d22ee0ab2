import importlib.util
from pathlib import Path

from verso.measure import MeasurementError

GENERATOR = Path(__file__).resolve().parent.parent / "scripts" / "logic" / "make_code_patterns.py"


def code_patterns(path=GENERATOR):
    """The code source's own generator, so the measurement and the bench share one table."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such code pattern generator")
    spec = importlib.util.spec_from_file_location("make_code_patterns", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sine_codes(first, count, path=GENERATOR):
    """Codes of sine samples first to first + count - 1, sample 0 being the first measured one."""
    patterns = code_patterns(path)
    return [patterns.sine_code(n) for n in range(first, first + count)]
