# Tests of the model testbench's own parts

import re

import pytest

from meas import modelbench

EXTRACTED = """* The cells of bench model
.subckt pb_core INP INM OUT BIAS BIASR STG1 TAIL SINK VDD VSS
X0 VDD STG1 OUT VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
X29 zero STG1 VSS sky130_fd_pr__res_high_po_0p35 l=6
X189 zero OUT sky130_fd_pr__cap_mim_m3_1 l=28 w=25
X210 zero OUT sky130_fd_pr__cap_mim_m3_1
+ l=28 w=25
C0 OUT STG1 1.1e-13
.ends
.subckt pb_kick EN KICK BIAS BIASR STG1 VDD VSS
XR1 RTOP TIME VSS sky130_fd_pr__res_high_po w=0.35 l=400
XC1 TIME VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends pb_kick
"""


def test_miller_devices_of_an_extracted_core(tmp_path):
    print("miller devices: one resistor on STG1 and two MIM units to OUT, one continued")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    zero, lines = modelbench.miller_devices(netlist)
    assert zero == "zero"
    assert lines[0].startswith("X29 ")
    assert [line.split()[0] for line in lines[1:]] == ["X189", "X210"]
    assert lines[2].endswith("l=28 w=25")


def test_miller_devices_of_the_schematic():
    print("miller devices: the project's own pb_core netlist")
    zero, lines = modelbench.miller_devices(modelbench.ROOT / "netlist" / "pb_core.spice")
    assert zero == "zero"
    assert len(lines) == 3


def test_miller_devices_refuse_a_missing_capacitor(tmp_path):
    print("miller devices: a core without Cc must fail")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED.replace("X189 zero OUT", "X189 zero VSS").replace("X210 zero OUT", "X210 zero VSS"))
    with pytest.raises(modelbench.BenchError):
        modelbench.miller_devices(netlist)


def test_miller_devices_refuse_two_resistors(tmp_path):
    print("miller devices: two resistors on STG1 must fail")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED.replace("C0 OUT", "X30 zero2 STG1 VSS sky130_fd_pr__res_high_po_0p35 l=6\nC0 OUT"))
    with pytest.raises(modelbench.BenchError):
        modelbench.miller_devices(netlist)


def test_miller_devices_refuse_a_netlist_without_core(tmp_path):
    print("miller devices: a netlist without pb_core must fail")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED.replace("pb_core", "pb_other"))
    with pytest.raises(modelbench.BenchError):
        modelbench.miller_devices(netlist)


def test_print_value_reads_and_refuses():
    print("print value: a number, a missing name and a nan")
    log = "noise\nsleep_current = 4.36e-10\nloaded_stage = nan\n"
    assert modelbench.print_value(log, "sleep_current") == pytest.approx(4.36e-10)
    with pytest.raises(modelbench.BenchError):
        modelbench.print_value(log, "miller_resistance")
    with pytest.raises(modelbench.BenchError):
        modelbench.print_value(log, "loaded_stage")


def test_run_deck_fails_on_an_ngspice_error(tmp_path):
    print("run deck: an unknown model must void the run")
    source = tmp_path / "broken.spice"
    source.write_text("broken deck\nm1 d g 0 0 nosuchmodel\n.control\nop\n.endc\n.end\n")
    with pytest.raises(modelbench.BenchError):
        modelbench.run_deck(tmp_path, "broken", "broken deck", [], source, [])


def test_run_deck_fails_without_its_output(tmp_path):
    print("run deck: a clean run that writes no raw file must fail")
    source = tmp_path / "quiet.spice"
    source.write_text("quiet deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    modelbench.run_deck(tmp_path, "quiet", "quiet deck", [], source, [])
    with pytest.raises(modelbench.BenchError):
        modelbench.run_deck(tmp_path, "quiet", "quiet deck", [], source, ["quiet.raw"])


def test_environment_needs_the_signoff_settings(monkeypatch):
    print("environment: a run outside signoff must fail")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(modelbench.BenchError):
        modelbench.environment()
    assert modelbench.main([]) == 1


def test_environment_refuses_a_garbled_supply(monkeypatch, tmp_path):
    print("environment: a supply that is not a number must fail")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8V")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(modelbench.BenchError):
        modelbench.environment()


def test_card_names_every_model_parameter():
    print("model card: every parameter of the Verilog-A model is fitted and written, and no other")
    source = modelbench.MODEL_SOURCE.read_text()
    declared = set(re.findall(r"^\s*parameter\s+real\s+(\w+)", source, re.MULTILINE))
    edges = {"w_enable", "w_kick", "g_clamp", "t_reset"}
    assert set(modelbench.CARD_ORDER) == declared - edges
    assert {"g_replica", "tau_replica", "sink_curvature", "i_sink_kick"} <= set(modelbench.CARD_ORDER)
    figures = {key for _, key, _ in modelbench.FIGURES}
    assert figures <= set(modelbench.CARD_ORDER)
