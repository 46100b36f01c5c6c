import pytest

from sasprim.studies import values_table
from sasprim.studies.values_table import TableError

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_equal_and_changed_values(tmp_path):
    before = write(tmp_path, "before.csv", HEADER + "gain,tt,118.79,dB,layout\ndrift,tt,0.827,mV,layout\n")
    after = write(tmp_path, "after.csv", HEADER + "drift,tt,0.834,mV,layout\ngain,tt,118.79,dB,layout\n")
    lines, changed = values_table.compare(values_table.read_values(before), values_table.read_values(after))
    assert changed == 1
    assert lines[2] == "| gain | tt | 118.79 | 118.79 | dB | equal |"
    assert lines[3] == "| drift | tt | 0.827 | 0.834 | mV | +0.007 |"


def test_a_fall_reads_negative(tmp_path):
    before = write(tmp_path, "before.csv", HEADER + "drift,tt,0.834,mV,layout\n")
    after = write(tmp_path, "after.csv", HEADER + "drift,tt,0.827,mV,layout\n")
    lines, _ = values_table.compare(values_table.read_values(before), values_table.read_values(after))
    assert lines[2].endswith("| -0.007 |")


def test_value_in_one_run_only_fails(tmp_path):
    before = values_table.read_values(write(tmp_path, "b.csv", HEADER + "gain,tt,1,dB,layout\ngain,ss,2,dB,layout\n"))
    after = values_table.read_values(write(tmp_path, "a.csv", HEADER + "gain,tt,1,dB,layout\n"))
    with pytest.raises(TableError, match="gain at ss"):
        values_table.compare(before, after)
    with pytest.raises(TableError, match="gain at ss"):
        values_table.compare(after, before)


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("row,where,value\n", "header"),
    (HEADER, "no values"),
    (HEADER + "gain,tt,1,dB\n", "4 fields"),
    (HEADER + "gain,tt,high,dB,layout\n", "not a number"),
    (HEADER + "gain,tt,nan,dB,layout\n", "not finite"),
    (HEADER + "gain,tt,1,dB,layout\ngain,tt,2,dB,layout\n", "twice"),
])
def test_garbled_file_fails(tmp_path, text, message):
    with pytest.raises(TableError, match=message):
        values_table.read_values(write(tmp_path, "values.csv", text))


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    present = write(tmp_path, "a.csv", HEADER + "gain,tt,1,dB,layout\n")
    assert values_table.main([str(tmp_path / "none.csv"), str(present)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_command_counts_the_changes(tmp_path, capsys):
    before = write(tmp_path, "b.csv", HEADER + "gain,tt,1,dB,layout\nrail,tt,2,V,layout\n")
    after = write(tmp_path, "a.csv", HEADER + "gain,tt,1,dB,layout\nrail,tt,2.5,V,layout\n")
    assert values_table.main([str(before), str(after)]) == 0
    assert capsys.readouterr().out.rstrip().endswith("1 of 2 values differ as printed.")
