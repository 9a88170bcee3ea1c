# ============================================================================
# test_spice.py               Deck runner figure parsing
# ============================================================================
import pytest

import spice


def test_scale_suffixes():
    figures = spice.parse_figures("a = 2.5p\nb = 1e-3\nc = 4meg\nd = -3k\n")
    assert figures["a"] == pytest.approx(2.5e-12)
    assert figures["b"] == pytest.approx(1e-3)
    assert figures["c"] == pytest.approx(4e6)
    assert figures["d"] == pytest.approx(-3e3)


def test_meas_line_takes_first_number():
    figures = spice.parse_figures("delay_ps = 9.797288e-11 targ= 1.12e-09 trig= 1.02e-09\n")
    assert figures["delay_ps"] == pytest.approx(9.797288e-11)


def test_unknown_suffix_fails():
    with pytest.raises(spice.SimulationError):
        spice.parse_figures("delay = 5ns\n")


def test_conflicting_repeat_fails():
    with pytest.raises(spice.SimulationError):
        spice.parse_figures("x = 1\nx = 2\n")


def test_missing_required_figure_fails(tmp_path):
    body = tmp_path / "tb.spice"
    body.write_text("title\nv1 a 0 1\nr1 a 0 1k\n.op\n.control\nrun\necho \"found = 1\"\n.endc\n.end\n")
    figures = spice.run(body, tmp_path / "run", require=("found",))
    assert figures["found"] == 1
    with pytest.raises(spice.SimulationError):
        spice.run(body, tmp_path / "run2", require=("absent",))


def test_ngspice_error_fails(tmp_path):
    body = tmp_path / "tb.spice"
    body.write_text("title\nv1 a 0 1\nr1 a 0 nosuchvalue\n.op\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.run(body, tmp_path / "run")


def test_run_reports_its_own_cpu_time(tmp_path):
    idle = tmp_path / "idle.spice"
    idle.write_text("title\nv1 a 0 1\nr1 a 0 1k\n.op\n.control\nrun\nshell sleep 1\necho \"done = 1\"\n.endc\n.end\n")
    busy = tmp_path / "busy.spice"
    busy.write_text("title\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 a b 1k\nc1 b 0 1p\n"
                    ".tran 1p 2u\n.control\nrun\necho \"done = 1\"\n.endc\n.end\n")
    slept = spice.run(idle, tmp_path / "idle")
    worked = spice.run(busy, tmp_path / "busy")
    assert slept.cpu_minutes < 2.0 / 60
    assert worked.cpu_minutes > 2 * slept.cpu_minutes
    assert worked.cpu_minutes > slept.cpu_minutes + 1.0 / 60


def test_run_past_its_time_limit_fails(tmp_path):
    body = tmp_path / "tb.spice"
    body.write_text("title\nv1 a 0 1\nr1 a 0 1k\n.op\n.control\nrun\nshell sleep 5\n.endc\n.end\n")
    with pytest.raises(spice.subprocess.TimeoutExpired):
        spice.run(body, tmp_path / "run", timeout=0.5)


def test_corner_supply_from_limits(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert spice.corner_vdd("ss") == pytest.approx(1.71)
    assert spice.corner_vdd("ff") == pytest.approx(1.89)
    with pytest.raises(spice.SimulationError):
        spice.corner_vdd("nokit")


def test_kit_settings_outside_signoff(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    spice.start_up(tmp_path)
    text = (tmp_path / ".spiceinit").read_text()
    assert "set ngbehavior=hsa" in text
    assert "set num_threads=1" in text


def test_kit_settings_reach_ngspice(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    body = tmp_path / "tb.spice"
    body.write_text("title\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n"
                    "print v(a)\n.endc\n.end\n")
    spice.run(body, tmp_path / "run", name="tb")
    assert "Compatibility modes selected: hs a" in (tmp_path / "run" / "tb.log").read_text()


def test_no_settings_written_under_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    spice.start_up(tmp_path)
    assert not (tmp_path / ".spiceinit").exists()


def test_missing_kit_settings_fail(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(spice, "KIT_SPINIT", tmp_path / "nokit" / "spinit")
    with pytest.raises(spice.SimulationError):
        spice.start_up(tmp_path)
