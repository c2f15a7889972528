import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
IMPORTED = "import gasketpad; print(gasketpad.__file__)"


def imported_from(root):
    done = subprocess.run([sys.executable, "-c", IMPORTED], cwd=root, capture_output=True,
                          text=True, check=True)
    return Path(done.stdout.strip()).resolve()


@pytest.fixture(scope="module")
def second_clone(tmp_path_factory):
    if not shutil.which("git") or not (ROOT / ".git").exists():
        pytest.fail(f"{ROOT} is no git checkout to clone")
    clone = tmp_path_factory.mktemp("clone") / "gasketpad"
    subprocess.run(["git", "clone", "--quiet", str(ROOT), str(clone)], check=True)
    return clone


def test_each_clone_imports_its_own_code(second_clone):
    assert imported_from(ROOT) == ROOT / "gasketpad" / "__init__.py"
    assert imported_from(second_clone) == second_clone.resolve() / "gasketpad" / "__init__.py"


def test_setup_installs_the_packages_and_not_the_project():
    done = subprocess.run(["make", "-n", "-B", "setup", f"PYTHON={sys.executable}"], cwd=ROOT,
                          capture_output=True, text=True, check=True)
    installs = [line for line in done.stdout.splitlines() if "pip install" in line]
    assert installs
    assert not any(" -e " in line or line.rstrip().endswith(" .") for line in installs)
