"""The block runs' shared parts: ports connected by name, the channel's flight times, the DC
sweeps' table reader, each on known answers and on missing or garbled input."""
from pathlib import Path

import pytest

from meas import ngspice
from meas.blocks import common

ROOT = Path(__file__).resolve().parents[1]


def test_ports_are_connected_by_name_and_a_new_port_fails():
    text = ".subckt foo a b\n+ c vdd vss params: w=1\n.ends\n"
    assert common.subckt_ports(text, "foo") == ["a", "b", "c", "vdd", "vss"]
    line = common.instance("x1", "foo", {"c": "n3", "a": "n1", "b": "n2", "vdd": "vdd", "vss": "0"},
                      text)
    assert line == "x1 n1 n2 n3 vdd 0 foo"
    with pytest.raises(common.CharacterisationError):
        common.instance("x1", "foo", {"a": "n1", "b": "n2", "vdd": "vdd", "vss": "0"}, text)
    with pytest.raises(common.CharacterisationError):
        common.instance("x1", "foo",
                        {"a": "1", "b": "2", "c": "3", "en": "4", "vdd": "v", "vss": "0"},
                   text)
    with pytest.raises(common.CharacterisationError):
        common.subckt_ports(text, "bar")


def test_chan_flight_is_read_from_the_channel_file(tmp_path):
    assert 1e-10 < common.chan_flight(ROOT) < 1e-9
    assert 1e-10 < common.strobe_flight(ROOT) < 1e-9
    (tmp_path / "bench/models").mkdir(parents=True)
    (tmp_path / "bench/models/channel.sp").write_text("* no parameter here\n")
    with pytest.raises(common.CharacterisationError, match="chan_flight"):
        common.chan_flight(tmp_path)
    with pytest.raises(common.CharacterisationError, match="strobe_flight"):
        common.strobe_flight(tmp_path)


def test_read_table_fails_on_ragged_or_missing(tmp_path):
    p = tmp_path / "a.dat"
    p.write_text("v-sweep a b\n0 1 2\n1 2 3\n0 4 5\n")
    assert common.read_table(p).data.shape == (3, 3)
    p.write_text("v-sweep a b\n0 1 2\n1 2\n0 4 5\n")
    with pytest.raises(ngspice.SimulationError):
        common.read_table(p)
    p.write_text("v-sweep a b\n0 1 2\n1 2 nan\n0 4 5\n")
    with pytest.raises(ngspice.SimulationError):
        common.read_table(p)
    with pytest.raises(ngspice.SimulationError):
        common.read_table(tmp_path / "none.dat")
