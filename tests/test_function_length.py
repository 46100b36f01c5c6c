import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIMIT = 80
WRITERS = ["rppd_string", "mos_array", "npn_array", "cap_row", "drawing"]


def too_long(source, limit=LIMIT):
    """Functions and methods longer than limit, counted from the def line to the last line."""
    found = []
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
            length = node.end_lineno - node.lineno + 1
            if length > limit:
                found.append(f"{node.name} at line {node.lineno}: {length} lines")
    return found


def assert_short(path):
    found = too_long(Path(path).read_text())
    assert not found, f"{Path(path).name} has functions over {LIMIT} lines: {', '.join(found)}"


def function_of(lines, indent=""):
    return f"{indent}def f():\n" + f"{indent}    x = 0\n" * (lines - 1)


@pytest.mark.parametrize("module", WRITERS)
def test_writer_functions_are_short(module):
    assert_short(ROOT / "sasprim" / f"{module}.py")


def test_router_functions_are_short():
    assert_short(ROOT / "sasprim" / "router.py")


# check of the check
def test_eighty_lines_pass(tmp_path):
    path = tmp_path / "short.py"
    path.write_text(function_of(80))
    assert_short(path)


def test_eighty_one_lines_fail(tmp_path):
    path = tmp_path / "long.py"
    path.write_text(function_of(81))
    with pytest.raises(AssertionError, match="f at line 1: 81 lines"):
        assert_short(path)


def test_long_method_fails(tmp_path):
    path = tmp_path / "method.py"
    path.write_text("class Grid:\n" + function_of(81, indent="    "))
    with pytest.raises(AssertionError, match="f at line 2: 81 lines"):
        assert_short(path)


def test_garbled_source_fails(tmp_path):
    path = tmp_path / "garbled.py"
    path.write_text("def f(:\n    return 0\n")
    with pytest.raises(SyntaxError):
        assert_short(path)


def test_missing_module_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        assert_short(tmp_path / "missing.py")
