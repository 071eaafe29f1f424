"""The drawing scripts of layout/, loaded as modules, or copied into a folder and patched first."""
import importlib.util
import os
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYOUT = os.path.join(ROOT, "layout")


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def block(name, folder=None, patch=None):
    """layout/NAME.py as a module; with a folder, a copy of it and of core.py, which it imports,
    with tests/faults/PATCH applied to the copy."""
    if folder is None:
        return load(os.path.join(LAYOUT, f"{name}.py"), f"{name}_layout")
    copy = folder / "layout"
    copy.mkdir()
    for script in {f"{name}.py", "core.py"}:
        shutil.copy(os.path.join(LAYOUT, script), copy / script)
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", os.path.join(ROOT, "tests", "faults", patch)],
                       cwd=folder, check=True)
    return load(str(copy / f"{name}.py"), f"{name}_{folder.name}")
