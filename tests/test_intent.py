"""The intent schema shared by the array writer and the checks' reader."""

import json

import pytest

from loris import intent


def example(**changes):
    values = dict(cell="master_array", grid=0.005, groups={"D1": 1, "D2": 2}, gate_net="VGM",
                  dummy_net="VSS", nets=["VGM", "D1", "D2", "VSS"],
                  rings=[intent.ring("VSS", "ptap", (-1.0, -2.0, 3.0, 4.0))])
    values.update(changes)
    return intent.unit_array(**values)


def test_written_intent_reads_back(tmp_path):
    path = tmp_path / "cell.json"
    path.write_text(json.dumps(example()))
    read = intent.read(path)
    assert tuple(read) == intent.KEYS
    assert read["rings"] == [{"supply": "VSS", "kind": "ptap", "outer": [-1.0, -2.0, 3.0, 4.0]}]


def pair(**changes):
    values = dict(cell="diffpair", grid=0.005, groups={"DA": 4, "DB": 4}, gate_net=None,
                  dummy_net="VDD", nets=["INP", "INN", "DA", "DB", "TAIL", "VDD"],
                  rings=[intent.ring("VDD", "ntap")], gate_nets={"DA": "INP", "DB": "INN"},
                  source_net="TAIL")
    values.update(changes)
    return intent.unit_array(**values)


def test_written_pair_intent_reads_back(tmp_path):
    path = tmp_path / "diffpair.json"
    path.write_text(json.dumps(pair()))
    read = intent.read(path)
    assert tuple(read) == intent.KEYS + intent.OPTIONAL
    assert read["gate_nets"] == {"DA": "INP", "DB": "INN"} and read["source_net"] == "TAIL"
    assert read["rings"] == [{"supply": "VDD", "kind": "ntap"}]


@pytest.mark.parametrize("gate_nets,match", [
    (None, "not an object"), (["INP", "INN"], "not an object"), ("INP", "not an object"), ({"DA": "INP", "DB": 3}, "not an object"),
    ({"DA": "INP", "DB": "INN", "DX": "INP"}, "DX, no group"), ({"DA": "INP"}, "no gate net for DB"),
])
def test_garbled_gate_nets_fail(gate_nets, match):
    written = pair()
    written["gate_nets"] = gate_nets
    with pytest.raises(intent.IntentError, match=match):
        intent.read(written)


def test_gate_nets_for_some_groups_with_a_shared_gate_net_reads():
    read = intent.read(pair(gate_net="VGM", gate_nets={"DA": "INP"}))
    assert read["gate_nets"] == {"DA": "INP"}


@pytest.mark.parametrize("source_net", [None, 3, ["TAIL"]])
def test_source_net_not_a_name_fails(source_net):
    written = pair()
    written["source_net"] = source_net
    with pytest.raises(intent.IntentError, match="source_net"):
        intent.read(written)


def test_ring_without_outer_has_no_outer_key():
    assert intent.ring("VSS", "ptap") == {"supply": "VSS", "kind": "ptap"}


@pytest.mark.parametrize("key", intent.KEYS)
def test_missing_key_fails(key):
    written = example()
    del written[key]
    with pytest.raises(intent.IntentError, match=key):
        intent.read(written)


@pytest.mark.parametrize("grid", [0, -0.005, "five"])
def test_grid_not_a_positive_length_fails(grid):
    with pytest.raises(intent.IntentError, match="grid"):
        intent.read(example(grid=grid))


def test_garbled_and_missing_files_fail(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cell": "master_array", ')
    with pytest.raises(intent.IntentError, match="unreadable"):
        intent.read(garbled)
    with pytest.raises(intent.IntentError, match="not found"):
        intent.read(tmp_path / "none.json")
