"""Every make target in the README's table has a recipe of its own."""
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def readme_targets(text):
    """The targets named in the first column of the README's make table."""
    rows = re.findall(r"^\| `make ([a-z-]+)[^`]*`(?:, `make ([a-z-]+)[^`]*`)? \|", text, re.M)
    return sorted({name for row in rows for name in row if name})


def recipes(database):
    """Targets of `make -p` with the recipe lines that follow them."""
    found = {}
    for block in database.split("\n\n"):
        lines = block.splitlines()
        head = next((ln for ln in lines if ln and not ln.startswith("#")), "")
        match = re.match(r"^([\w./$()-]+):(?!=)", head)
        if match:
            found[match.group(1)] = [ln[1:] for ln in lines if ln.startswith("\t")]
    return found


def make_database():
    run = subprocess.run(["make", "-pRrq", "-f", "Makefile"], cwd=ROOT,
                         capture_output=True, text=True, timeout=60)
    assert "# Make data base" in run.stdout, run.stderr
    return recipes(run.stdout)


def test_readme_table_is_read():
    with open(os.path.join(ROOT, "README.md")) as f:
        targets = readme_targets(f.read())
    assert {"channel", "flow", "layout", "layout-png", "datasheet"} <= set(targets)


def test_every_readme_target_has_a_recipe():
    with open(os.path.join(ROOT, "README.md")) as f:
        targets = readme_targets(f.read())
    database = make_database()
    missing = [t for t in targets if not any(line.strip() for line in database.get(t, []))]
    assert not missing, f"make targets with no recipe: {missing}"


def test_recipe_reader_sees_a_phony_without_recipe():
    database = recipes("flow:\n#  Phony target\n\nlayout:\n#  recipe\n\tpython3 core.py\n")
    assert database == {"flow": [], "layout": ["python3 core.py"]}


def test_make_flow_names_its_script():
    run = subprocess.run(["make", "-n", "flow"], cwd=ROOT, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert "bash flow/run.sh" in run.stdout


def test_help_is_the_default_target():
    run = subprocess.run(["make", "-s", "--no-print-directory"], cwd=ROOT, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert run.stdout.startswith("jasmine-stim: make TARGET")
    assert "clean" in run.stdout


def test_clean_removes_build():
    run = subprocess.run(["make", "-n", "--no-print-directory", "clean"], cwd=ROOT,
                         capture_output=True, text=True,
                         timeout=60)
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == "rm -rf build"
