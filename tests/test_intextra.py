"""The integrator benches' extra runs: the far-plate devices made ideal in a netlist, and the verdicts."""
import pytest

from segprim.sim import MeasureError
from segprim.studies import intextra

NETLIST = """* made-up extraction
.subckt integrator1 VDD VSS VMID VREFP VREFN C CB DPB DN SUM
X1 far C VMID VSS sg13_lv_nmos w=10u l=0.13u
X2 VMID CB far__1 VDD sg13_lv_pmos w=10u
+ l=0.13u
X3 far DPB VREFP VDD sg13_lv_pmos w=1.25u l=0.13u
X4 VREFN DN far VSS sg13_lv_nmos w=1.25u l=0.13u
X5 near CP VX VSS sg13_lv_nmos w=1.25u l=0.13u
X6 near far cap_cmim l=8.55u w=10.5u
.ends
.subckt ota VDD VSS
X1 far C VMID VSS sg13_lv_nmos w=10u l=0.13u
.ends
"""


def test_an_ideal_reset_takes_only_the_gate_to_vmid():
    text, removed = intextra.idealised(NETLIST, "integrator1")
    assert removed == 2
    lines = text.splitlines()
    assert "X3 far DPB VREFP VDD sg13_lv_pmos w=1.25u l=0.13u" in lines
    assert not any(line.startswith(("X1 ", "X2 ")) for line in lines[:10])
    assert "sfarreset far VMID C VSS farswitch" in lines and "sfarp far VREFP VDD DPB farswitch" not in lines
    # the other cell keeps its own device of the same nets
    assert lines[-2] == "X1 far C VMID VSS sg13_lv_nmos w=10u l=0.13u"


def test_a_netlist_without_the_cell_or_its_devices_is_refused():
    with pytest.raises(MeasureError, match="no subcircuit integrator2"):
        intextra.idealised(NETLIST, "integrator2")
    bare = NETLIST.replace("far", "plate")
    with pytest.raises(MeasureError, match="no MOS device that resets its far plate"):
        intextra.idealised(bare, "integrator1")


def found(value, spread):
    return {"feedthrough_pct": value, "feedthrough_se_pct": spread, "memory_pct": value, "memory_se_pct": spread}


def test_near_zero_within_three_standard_errors_either_side():
    results = {("held", "integrator2"): found(0.029, 0.01), ("ideal_reset", "integrator1"): found(-0.029, 0.01)}
    lines, failures = intextra.verdicts(results, {})
    assert not failures and all("near zero: yes" in line for line in lines)
    results = {("held", "integrator2"): found(-0.031, 0.01), ("ideal_reset", "integrator1"): found(0.031, 0.01)}
    lines, failures = intextra.verdicts(results, {})
    assert len(failures) == 2 and not lines


def test_a_listed_miss_is_printed_and_one_that_is_met_fails():
    misses = {("held", "integrator2"): "coupling from A to SUM"}
    lines, failures = intextra.verdicts({("held", "integrator2"): found(-0.35, 0.001)}, misses)
    assert not failures and "listed miss: coupling from A to SUM" in lines[0]
    lines, failures = intextra.verdicts({("held", "integrator2"): found(0.0, 0.001)}, misses)
    assert "no longer occurs" in failures[0]
    # the bench's own runs are printed, not judged
    assert intextra.verdicts({("bench", "integrator2"): found(1.0, 0.001)}, {}) == ([], [])


def test_misses_file_refuses_garbled_lines(tmp_path):
    path = tmp_path / "misses"
    with pytest.raises(MeasureError, match="missing"):
        intextra.read_misses(path)
    path.write_text("# comment\nheld integrator2 the coupling from A to SUM\n")
    assert intextra.read_misses(path) == {("held", "integrator2"): "the coupling from A to SUM"}
    for line in ("held integrator2", "bench integrator1 not a checked variant", "held integrator3 no such run"):
        path.write_text(line + "\n")
        with pytest.raises(MeasureError, match="VARIANT CELL REASON"):
            intextra.read_misses(path)
