import importlib

import pytest

from furb.measure import ngspice

# the module, since furb.primitives.inductor names the primitive itself
coils = importlib.import_module("furb.primitives.inductor")


def test_ngspice_past_its_time_out_fails():
    # a transient of 10^7 steps runs far longer than the 1 ms allowed here
    lines = ["long transient", "V1 a 0 sin(0 1 1e9)", "R1 a 0 1k",
             ".control", "set num_threads=1", "tran 1p 10u", ".endc", ".end"]
    with pytest.raises(ngspice.MeasureError, match="ran past"):
        ngspice.run(lines, {}, timeout=0.001)


def test_pcell_past_its_time_out_fails(monkeypatch):
    monkeypatch.setattr(coils, "PCELL_TIMEOUT", 0.001)
    with pytest.raises(RuntimeError, match="did not end within"):
        coils.inductor("late", 8.0, 2.1, 60.0, 1)


def test_time_outs_leave_room_over_the_slowest_runs():
    # slowest runs on 2 cores under full load, README section Time-outs
    assert ngspice.TIMEOUT >= 10 * 0.81
    assert coils.PCELL_TIMEOUT >= 10 * 5.44
