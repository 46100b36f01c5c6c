import pytest
import yaml


def edited(path, **changes):
    """A spec read from a case file, with top-level keys replaced, or removed where the value is None."""
    data = yaml.safe_load(path.read_text())
    for key, value in changes.items():
        if value is None:
            del data[key]
        else:
            data[key] = value
    return data


def refusal(load, data, *args):
    """The SpecError that the loader raises for the data."""
    from sasprim.spec import SpecError
    with pytest.raises(SpecError) as info:
        load(data, *args)
    return info.value
