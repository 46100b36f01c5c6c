import jinja2
import pytest

from sasprim import ngspice
from sasprim.matching import KitModelError

GOOD = """probe of a good run
v1 a 0 1
r1 a 0 1k
.control
op
let current = -i(v1)
echo "current = $&current"
.endc
.end
"""


def deck(tmp_path, text, name="probe.sp"):
    path = tmp_path / name
    path.write_text(text)
    return path


# runs

def test_good_run(tmp_path):
    log = ngspice.run(deck(tmp_path, GOOD))
    assert ngspice.read_figures(log, ("current",)) == {"current": pytest.approx(1e-3)}
    assert (tmp_path / ".spiceinit").is_file()
    assert (tmp_path / "probe.out").read_text() == log


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(ngspice.BenchError, match="not on PATH"):
        ngspice.run(deck(tmp_path, GOOD))
    with pytest.raises(ngspice.BenchError, match="not on PATH"):
        ngspice.version()


def test_missing_deck(tmp_path):
    with pytest.raises(ngspice.BenchError, match="no deck"):
        ngspice.run(tmp_path / "absent.sp")


def test_missing_kit(tmp_path, monkeypatch):
    with pytest.raises(KitModelError, match="spiceinit"):
        ngspice.run(deck(tmp_path, GOOD), tmp_path / "nokit")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitModelError, match="PDK_ROOT"):
        ngspice.run(deck(tmp_path, GOOD))


def test_non_zero_exit(tmp_path):
    text = GOOD.replace("r1 a 0 1k", "q1 a b")
    with pytest.raises(ngspice.BenchError, match="exited with 1"):
        ngspice.run(deck(tmp_path, text))
    assert "Error on line" in (tmp_path / "probe.out").read_text()


def test_error_in_log_with_exit_zero(tmp_path):
    text = GOOD.replace("let current = -i(v1)", "let current = v(nowhere)")
    with pytest.raises(ngspice.BenchError, match="errors, the first"):
        ngspice.run(deck(tmp_path, text))


@pytest.mark.parametrize("line", [
    "Error: argument out of range for divide",
    "  ERROR: no such vector",
    "Warning from checkvalid: vector f0 is not available or has zero length.",
    "doAnalyses: iteration limit reached",
    "op simulation(s) aborted",
])
def test_error_lines(line):
    with pytest.raises(ngspice.BenchError, match="reported 1 errors"):
        ngspice.check_log(f"id = 1e-06\n{line}\nsamples = 4\n", "probe.out")


def test_clean_log():
    ngspice.check_log("Note: No compatibility mode selected!\nWarning: vector x is real\nmean_error = 1\n", "probe.out")


def test_version():
    assert ngspice.version().startswith("ngspice-")


# figures

def test_figures():
    log = "vsg = 0.86\nvth = 6.9e-01  \nnoise line\n"
    assert ngspice.read_figures(log, ("vsg", "vth")) == {"vsg": 0.86, "vth": 0.69}
    assert ngspice.read_figures(log, ()) == {}


@pytest.mark.parametrize("log, message", [
    ("vsg = 0.86\n", "printed no vth"),
    ("vsg = 0.86\nvth = 0.69\nvth = 0.69\n", "vth 2 times"),
    ("vsg = 0.86\nvth = \n", "vth = ''"),
    ("vsg = 0.86\nvth = 0.69V\n", "0.69V"),
    ("vsg = 0.86\nvth = 0.69 0.70\n", "0.69 0.70"),
    ("vsg = 0.86\nvth = nan\n", "nan"),
    ("vsg = 0.86\nvth = -inf\n", "-inf"),
    ("vsg = 0.86\nvth=0.69\n", "printed no vth"),
])
def test_figures_missing_twice_or_garbled(log, message):
    with pytest.raises(ngspice.BenchError, match=message):
        ngspice.read_figures(log, ("vsg", "vth"))


def test_values():
    log = "sample = 1\nsamples = 3\nsample = 2.5e-3\n"
    assert ngspice.read_values(log, "sample") == [1.0, 2.5e-3]
    assert ngspice.read_values(log, "absent") == []
    with pytest.raises(ngspice.BenchError, match="sample"):
        ngspice.read_values(log + "sample = x\n", "sample")


def test_values_as_meas_prints_them():
    log = "gain_db             =  6.600000e+01\ngain_dbx = 1\n"
    assert ngspice.read_values(log, "gain_db") == [66.0]


# spice text

def test_logical_lines():
    text = "* title\nr1 a b ; note\n+ r=1k\n\n+ tc1 = 0\nc1 a 0 1p\n"
    assert ngspice.logical_lines(text) == ["r1 a b r=1k tc1 = 0", "c1 a 0 1p"]


@pytest.mark.parametrize("error", [ngspice.BenchError, KitModelError])
def test_leading_continuation(error):
    with pytest.raises(error, match="continuation"):
        ngspice.logical_lines("* title\n+ r=1k\n", error)


def test_figure_lines_keep_order_and_flags():
    lines = ngspice.figure_lines({"sigma": 0.00123456789, "passes": True, "mean": -2e-6})
    assert lines == ["sigma = 0.00123457", "passes = True", "mean = -2e-06"]


def test_template_keeps_its_newline_and_refuses_unknown_names(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("title\nr1 a 0 {{ ohms }}\n.end\n")
    assert ngspice.template(path).render(ohms="1k") == "title\nr1 a 0 1k\n.end\n"
    with pytest.raises(jinja2.UndefinedError):
        ngspice.template(path).render()


def test_missing_template_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        ngspice.template(tmp_path / "absent.sp")
