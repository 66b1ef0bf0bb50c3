import pytest

from measure import offset

RESOLUTION = 40e-3 / 2 ** 12


def threshold_at(volts):
    return lambda applied: applied > volts


# bisection

def test_known_threshold():
    low, high = offset.bisect(threshold_at(1.234e-3), -20e-3, 20e-3, 12)
    assert low <= 1.234e-3 <= high
    assert abs((low + high) / 2 - 1.234e-3) <= RESOLUTION


def test_negative_threshold_keeps_its_sign():
    low, high = offset.bisect(threshold_at(-3.21e-3), -20e-3, 20e-3, 12)
    assert abs((low + high) / 2 + 3.21e-3) <= RESOLUTION


def test_swapped_outputs_fail():
    with pytest.raises(offset.SearchError):
        offset.bisect(lambda applied: applied < 1e-3, -20e-3, 20e-3, 12)


def test_threshold_outside_range_fails():
    with pytest.raises(offset.SearchError):
        offset.bisect(threshold_at(30e-3), -20e-3, 20e-3, 12)
    with pytest.raises(offset.SearchError):
        offset.bisect(threshold_at(-30e-3), -20e-3, 20e-3, 12)


def test_fixed_number_of_compares():
    calls = []
    offset.bisect(lambda applied: calls.append(applied) or applied > 0.5e-3, -20e-3, 20e-3, 9)
    assert len(calls) == 9 + 2


def test_bad_range_is_refused():
    with pytest.raises(ValueError):
        offset.bisect(threshold_at(0), 1e-3, -1e-3, 12)
    with pytest.raises(ValueError):
        offset.bisect(threshold_at(0), -1e-3, 1e-3, 0)


# reading ngspice output

def test_read_value_takes_the_last():
    text = "outp_end = 1.0e-3\nngspice 4 -> print\noutp_end = 1.08e+00\n"
    assert offset.read_value(text, "outp_end") == pytest.approx(1.08)


def test_read_value_missing_or_garbled_fails():
    with pytest.raises(offset.SearchError):
        offset.read_value("outn_end = 1.0\n", "outp_end")
    with pytest.raises(offset.SearchError):
        offset.read_value("outp_end = nan\n", "outp_end")
    with pytest.raises(offset.SearchError):
        offset.read_value("outp_end = 1.2.3\n", "outp_end")


def test_outputs_in_both_orders():
    assert offset.outputs_high(1.1, 0.02, 0.6) is True
    assert offset.outputs_high(0.02, 1.1, 0.6) is False


def test_outp_decided_with_outn_low():
    assert offset.outputs_high(1.18, 0.02, 0.6) is True


def test_undecided_reads_low_and_both_high_fail():
    assert offset.outputs_high(0.3, 0.4, 0.6) is False
    with pytest.raises(offset.SearchError):
        offset.outputs_high(0.9, 1.1, 0.6)


# whole search on a behavioural comparator in ngspice

FIXTURE = """offset fixture for the tests
.param vos=0
va vdda 0 {vdd}
vip inp 0 {0.2 + vos/2}
vin inn 0 {0.2 - vos/2}
vclk clk 0 pulse(0 {vdd} 0.25n 50p 50p 2n 4n)
xdut vdda 0 inp inn clk ib outp outn comparator
rib ib 0 1meg
.end
"""

MODEL = """.subckt comparator VDDA VSS INP INN CLK IB OUTP OUTN
bp OUTP VSS v = (v(CLK) > 0.6 && v(INP) - v(INN) > {threshold}) ? v(VDDA) : 0
bn OUTN VSS v = v(VDDA) - v(OUTP)
rp OUTP VSS 1meg
rn OUTN VSS 1meg
.ends
"""


def files(folder, threshold, fixture=FIXTURE):
    (folder / "fixture.sp").write_text(fixture)
    (folder / "header.spice").write_text(".param vdd=1.2\n.param vddd=1.2\n")
    (folder / "cells.spice").write_text(MODEL.replace("{threshold}", repr(threshold)))
    return folder / "fixture.sp", folder / "header.spice", folder / "cells.spice"


@pytest.mark.parametrize("threshold", [0.7e-3, -1.9e-3])
def test_search_in_ngspice(tmp_path, threshold):
    found, low, high = offset.search(*files(tmp_path, threshold), tmp_path)
    assert low <= threshold <= high
    assert abs(found - threshold) <= RESOLUTION


def test_search_on_a_broken_deck_fails(tmp_path):
    broken = FIXTURE.replace("xdut vdda 0 inp inn clk ib outp outn comparator", "xdut vdda 0 inp inn clk ib outp comparator")
    with pytest.raises(offset.SearchError):
        offset.search(*files(tmp_path, 0.7e-3, broken), tmp_path)


def test_main_prints_millivolts(tmp_path, capsys):
    fixture, header, netlist = files(tmp_path, 2.5e-3)
    offset.main([str(fixture), "--header", str(header), "--netlist", str(netlist), "--folder", str(tmp_path)])
    printed = capsys.readouterr().out
    assert abs(offset.read_value(printed, "offset_mv") - 2.5) <= RESOLUTION * 1e3


def test_main_exits_nonzero_when_ngspice_fails(tmp_path):
    broken = FIXTURE.replace("va vdda 0 {vdd}", "va vdda 0 {vdd_missing}")
    fixture, header, netlist = files(tmp_path, 0.7e-3, broken)
    with pytest.raises(SystemExit) as stop:
        offset.main([str(fixture), "--header", str(header), "--netlist", str(netlist), "--folder", str(tmp_path)])
    assert stop.value.code not in (0, None)


def test_main_without_inputs_fails(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        offset.main([str(tmp_path / "fixture.sp")])
    assert stop.value.code != 0
