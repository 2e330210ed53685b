"""Sign check: the gate shift in schematic and extracted netlists, and its deck."""

from pathlib import Path

import pytest

from eggref import measure, sign

CASES = Path(__file__).parent / "cases"


def cell_lines(text, cell):
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line.lower().startswith(f".subckt {cell}"))
    end = next(k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends"))
    return lines[start:end + 1]


def pair_lines(text):
    return cell_lines(text, "eggref_pair")


def gate_of(lines, name):
    return next(line.split()[2] for line in lines if line.split() and line.split()[0] == name)


def test_schematic_moves_pair_a_only():
    text, moved = sign.shift_pair_gates((CASES / "pair_schematic.spice").read_text())
    assert moved == 4
    pair = pair_lines(text)
    for unit in ("XMA1", "XMA2", "XMA3", "XMA4"):
        assert gate_of(pair, unit) == "SIGN_GATE_A"
    for unit in ("XMB1", "XMB2", "XMB3", "XMB4"):
        assert gate_of(pair, unit) == "GATE_B"

    # The swap gates keep GATE_A on their channel, and another cell's GATE_A is left alone.
    assert "XSGA_YN GATE_A TM_B Y VSS" in text
    assert "CWGATEA GATE_A VSS 15f" in text
    assert "XMOTHER D1 GATE_A VSS VSS" in text


def test_source_lifts_the_gates():
    text, _ = sign.shift_pair_gates((CASES / "pair_schematic.spice").read_text())
    pair = pair_lines(text)

    # The positive node is the devices' side, so their gates sit at GATE_A plus the shift.
    assert pair[-2].split()[:3] == ["VSIGN", "SIGN_GATE_A", "GATE_A"]
    assert pair[-1].startswith(".ends")


def test_extracted_fingers_are_all_moved():
    original = (CASES / "pair_extracted.spice").read_text()
    text, moved = sign.shift_pair_gates(original)
    assert moved == 8
    pair = pair_lines(text)
    for device in ("X0", "X2", "X7", "X11", "X12", "X14", "X16", "X19"):
        assert gate_of(pair, device) == "SIGN_GATE_A"
    for device in ("X3", "X8", "X5", "X4"):
        assert gate_of(pair, device) != "SIGN_GATE_A"
    assert "Cw1 drain_a gate_a 2.52189e-14" in text
    assert text.count("SIGN_GATE_A") == moved + 1


def test_pair_without_gate_a_fails():
    text = (CASES / "pair_schematic.spice").read_text().replace("GATE_A TAIL", "GATE_C TAIL")
    with pytest.raises(measure.MeasureError, match="no MOS device"):
        sign.shift_pair_gates(text)


def test_missing_pair_fails():
    text = (CASES / "pair_schematic.spice").read_text().replace("eggref_pair", "eggref_other")
    with pytest.raises(measure.MeasureError, match="0 times"):
        sign.shift_pair_gates(text)


def test_pair_defined_twice_fails():
    text = (CASES / "pair_extracted.spice").read_text()
    with pytest.raises(measure.MeasureError, match="2 times"):
        sign.shift_pair_gates(text + text)


def test_pair_without_ends_fails():
    text = "\n".join(line for line in (CASES / "pair_extracted.spice").read_text().splitlines() if not line.startswith(".ends"))
    with pytest.raises(measure.MeasureError, match="no .ends"):
        sign.shift_pair_gates(text)


def test_name_already_used_fails():
    text = (CASES / "pair_extracted.spice").read_text().replace("Cw2 gate_a gate_b", "Cw2 sign_gate_a gate_b")
    with pytest.raises(measure.MeasureError, match="already uses"):
        sign.shift_pair_gates(text)


def test_garbled_mos_call_fails():
    text = (CASES / "pair_extracted.spice").read_text().replace("X1 D1 tm_b drain_a VSS", "X1 D1 tm_b VSS")
    with pytest.raises(measure.MeasureError, match="cannot read"):
        sign.shift_pair_gates(text)


def test_gate_on_a_net_piece_fails():
    text = (CASES / "pair_extracted.spice").read_text().replace("X2 drain_a gate_a TAIL", "X2 drain_a gate_a__3 TAIL")
    with pytest.raises(measure.MeasureError, match="piece"):
        sign.shift_pair_gates(text)


def test_deck_names_its_inputs():
    text = sign.deck(Path("/somewhere/header.spice"), "pair")
    assert text.startswith("* Eggref test-mode sign check\n")
    assert ".include /somewhere/header.spice" in text
    assert "alter @v.xpair.vsign[dc] = $&pair_shift" in text
    assert "alter @v.xamp.vsignmirror[dc] = $&mirror_shift" in text
    assert "let pair_shift = 0.001 * $step" in text and "let mirror_shift = 0 * $step" in text
    mirror = sign.deck(Path("/somewhere/header.spice"), "mirror")
    assert "let pair_shift = 0 * $step" in mirror and "let mirror_shift = 0.001 * $step" in mirror
    assert "let applied = v(xpair.SIGN_GATE_A) - v(xpair.GATE_A)" in text
    assert "let applied_mirror = v(xamp.SIGN_MIRROR_1) - v(D1)" in text
    assert "<" not in text.replace("<=", "")


def test_main_without_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert sign.main(["sign"]) == 1
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    assert sign.main(["sign", "mirror"]) == 1
    assert sign.main(["sign", "other"]) == 2


def test_simulation_error_fails(tmp_path):
    (tmp_path / "sign.sp").write_text("* broken deck\nr1 a 0 1k\n.control\nop\nlet v = nosuchvector\nprint v\n.endc\n.end\n")
    with pytest.raises(measure.MeasureError, match="ngspice failed"):
        measure.run_ngspice(tmp_path, "sign.sp")


# mirror device 1
def amp_lines(text):
    return cell_lines(text, "eggref_amp")


def test_schematic_moves_mirror_device_1_only():
    text, moved = sign.shift_mirror_gates((CASES / "amp_schematic.spice").read_text())
    assert moved == 2
    amp = amp_lines(text)
    for unit in ("XMLOAD1A", "XMLOAD1B"):
        assert gate_of(amp, unit) == "SIGN_MIRROR_1"
    for unit in ("XMLOAD2A", "XMLOAD2B", "XMDRIVE1A", "XSM1_1N"):
        assert gate_of(amp, unit) != "SIGN_MIRROR_1"
    assert amp[-2].split()[:3] == ["VSIGNMIRROR", "SIGN_MIRROR_1", "D1"]
    assert "XMOTHER MIRROR_1 D1 VSS VSS" in text


def test_extracted_mirror_fingers_either_way_round():
    text, moved = sign.shift_mirror_gates((CASES / "amp_extracted.spice").read_text())
    assert moved == 2
    amp = amp_lines(text)
    assert gate_of(amp, "X0") == "SIGN_MIRROR_1" and gate_of(amp, "X1") == "SIGN_MIRROR_1"
    for device in ("X2", "X3", "X4", "X5"):
        assert gate_of(amp, device) != "SIGN_MIRROR_1"
    assert "C0 D1 mirror_1 8.6e-15" in text


def test_mirror_without_its_drain_net_fails():
    text = (CASES / "amp_extracted.spice").read_text().replace("mirror_1", "d1")
    with pytest.raises(measure.MeasureError, match="channel on MIRROR_1"):
        sign.shift_mirror_gates(text)


def test_mirror_drain_on_a_net_piece_fails():
    text = (CASES / "amp_extracted.spice").read_text().replace("X0 mirror_1 D1", "X0 mirror_1__2 D1")
    with pytest.raises(measure.MeasureError, match="piece of MIRROR_1"):
        sign.shift_mirror_gates(text)


def test_missing_amplifier_fails():
    text = (CASES / "amp_extracted.spice").read_text().replace("eggref_amp", "eggref_other")
    with pytest.raises(measure.MeasureError, match="defines eggref_amp 0 times"):
        sign.shift_mirror_gates(text)
