import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = "sasprim"
STUDIES = "studies"
STUDY_MODULES = [
    "resistor_study", "mirror_study", "pair_study", "bipolar_study", "bias_study", "cap_study", "opamp_study",
    "opamp_sizing", "comparator_study",
]


def library_files(root):
    """Every module of the library package below root, the studies package left out."""
    package = Path(root) / LIBRARY
    files = [path for path in sorted(package.rglob("*.py")) if STUDIES not in path.relative_to(package).parts[:-1]]
    if not files:
        raise FileNotFoundError(f"no library modules under {package}")
    return files


def imported_names(path, root):
    """Absolute names that a file imports, each with its line; relative imports are resolved."""
    path = Path(path)
    package = list(path.parent.relative_to(root).parts)
    found = []
    for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
        if isinstance(node, ast.Import):
            found += [(node.lineno, alias.name) for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = package[:len(package) - node.level + 1] if node.level else []
            module = ".".join(base + ([node.module] if node.module else []))
            found.append((node.lineno, module))
            found += [(node.lineno, f"{module}.{alias.name}") for alias in node.names]
    return found


def study_imports(root):
    """Imports of the studies package by library modules, as path:line name."""
    forbidden = f"{LIBRARY}.{STUDIES}"
    found = []
    for path in library_files(root):
        for line, name in imported_names(path, root):
            if name == forbidden or name.startswith(forbidden + "."):
                found.append(f"{path.relative_to(root)}:{line} {name}")
    return sorted(set(found))


def studies_in_library(root):
    return sorted(path.name for path in (Path(root) / LIBRARY).glob("*_study.py"))


# the tree

def test_library_imports_no_study():
    assert study_imports(ROOT) == []


def test_no_study_module_in_library():
    assert studies_in_library(ROOT) == []


@pytest.mark.parametrize("module", STUDY_MODULES)
def test_study_lives_in_its_package(module):
    assert (ROOT / LIBRARY / STUDIES / f"{module}.py").is_file()
    assert not (ROOT / LIBRARY / f"{module}.py").exists()


def test_bandgap_is_checked():
    assert ROOT / LIBRARY / "bandgap.py" in library_files(ROOT)
    assert not [path for path in library_files(ROOT) if STUDIES in path.parts]


# check of the check

def tree(root, files):
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


CLEAN = {
    "sasprim/__init__.py": "",
    "sasprim/spec.py": "import yaml\n",
    "sasprim/bandgap.py": "from sasprim import ngspice\nfrom sasprim.spec import load_spec\nfrom . import spec\n",
    "sasprim/studies/__init__.py": "",
    "sasprim/studies/opamp_study.py": "from sasprim.bandgap import check_sweep\n",
    "sasprim/studies/comparator_study.py": "from sasprim.studies.opamp_study import number\n",
}


def test_clean_tree_passes(tmp_path):
    assert study_imports(tree(tmp_path, CLEAN)) == []
    assert studies_in_library(tmp_path) == []


@pytest.mark.parametrize("text, name", [
    ("import sasprim.studies.opamp_study\n", "sasprim.studies.opamp_study"),
    ("import sasprim.studies as studies\n", "sasprim.studies"),
    ("from sasprim.studies import opamp_study\n", "sasprim.studies"),
    ("from sasprim.studies.bipolar_study import check_sweep\n", "sasprim.studies.bipolar_study"),
    ("from sasprim import ngspice, studies\n", "sasprim.studies"),
    ("from . import studies\n", "sasprim.studies"),
    ("from .studies.opamp_study import number\n", "sasprim.studies.opamp_study"),
    ("import math\n\n\ndef late():\n    from sasprim.studies import bias_study\n", "sasprim.studies"),
])
def test_study_import_fails(tmp_path, text, name):
    files = dict(CLEAN, **{"sasprim/bandgap.py": text})
    found = study_imports(tree(tmp_path, files))
    assert found and all(entry.startswith("sasprim/bandgap.py:") for entry in found)
    assert any(entry.endswith(f" {name}") for entry in found)


def test_study_import_in_subpackage_fails(tmp_path):
    files = dict(CLEAN, **{"sasprim/writers/__init__.py": "", "sasprim/writers/row.py": "from .. import studies\n"})
    assert study_imports(tree(tmp_path, files)) == ["sasprim/writers/row.py:1 sasprim.studies"]


@pytest.mark.parametrize("text", [
    "from sasprim import studies_archive\n",
    "import sasprim.studiesx\n",
    "from sasprim.spec import studies\n",
])
def test_near_names_pass(tmp_path, text):
    assert study_imports(tree(tmp_path, dict(CLEAN, **{"sasprim/bandgap.py": text}))) == []


def test_study_module_in_library_fails(tmp_path):
    files = dict(CLEAN, **{"sasprim/opamp_study.py": "", "sasprim/mirror_study.py": ""})
    assert studies_in_library(tree(tmp_path, files)) == ["mirror_study.py", "opamp_study.py"]


def test_garbled_module_fails(tmp_path):
    tree(tmp_path, dict(CLEAN, **{"sasprim/router.py": "def plan(:\n    return 0\n"}))
    with pytest.raises(SyntaxError):
        study_imports(tmp_path)


def test_missing_library_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no library modules"):
        study_imports(tmp_path)
    tree(tmp_path, {"sasprim/studies/opamp_study.py": ""})
    with pytest.raises(FileNotFoundError, match="no library modules"):
        study_imports(tmp_path)
