"""Block-run plumbing of the model: a run without an operating point gives no figure."""

import subprocess

import pytest

from model import blocks


def fake_ngspice(log):
    def run(*args, **kwargs):
        return subprocess.CompletedProcess(args, 0, stdout=log, stderr="")
    return run


def test_transient_op_is_no_operating_point(tmp_path, monkeypatch):
    log = ("Warning: source stepping failed\nNote: Transient op started\n"
           "Note: Transient op finished successfully\nu2_kept_na = 459.32\n")
    monkeypatch.setattr(blocks.subprocess, "run", fake_ngspice(log))
    with pytest.raises(blocks.BenchError, match="no operating point"):
        blocks.run_ngspice("* deck\n.end\n", tmp_path, "leakage", operating_point=True)


def test_transient_starts_from_transient_op(tmp_path, monkeypatch):
    log = "Note: Transient op started\nNote: Transient op finished successfully\ninjection_low_fc = -2.05\n"
    monkeypatch.setattr(blocks.subprocess, "run", fake_ngspice(log))
    assert "injection_low_fc" in blocks.run_ngspice("* deck\n.end\n", tmp_path, "sampler")


def test_operating_point_found(tmp_path, monkeypatch):
    log = "Note: Starting source stepping\nNote: Source stepping completed\nu2_kept_na = -3.67\n"
    monkeypatch.setattr(blocks.subprocess, "run", fake_ngspice(log))
    assert "u2_kept_na = -3.67" in blocks.run_ngspice("* deck\n.end\n", tmp_path, "leakage", operating_point=True)
