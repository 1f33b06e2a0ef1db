import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def load(block, name):
    """A script of blocks/<block> under its own module name, since several blocks share script names."""
    spec = importlib.util.spec_from_file_location(f"{block}_{name}", ROOT / "blocks" / block / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
