import numpy as np
import pytest
from synthetic import write_raw

from segprim.sampler.measure import MeasureError
from segprim.studies import stress

NMOS = ("xn", "sg13_lv_nmos", "D", "G", "VSS", "VSS")
PMOS = ("xp", "sg13_lv_pmos", "VDD", "G", "S", "VDD")


def waves(**nets):
    time = np.arange(5) * 1e-9
    found = {"time": time, "v(vss)": np.zeros(5), "v(vdd)": np.full(5, 1.32)}
    for net, values in nets.items():
        found[stress.vector(net)] = np.asarray(values, dtype=float)
    return found


def value(result, kind):
    return result[kind][0]


@pytest.mark.parametrize("drain, passes", [(1.49, True), (1.51, False)])
def test_drain_source_just_past(drain, passes):
    result = stress.largest(waves(D=[0, 0, drain, 0, 0], G=[0] * 5), [NMOS])
    assert value(result, "drain-source") == pytest.approx(drain)
    report = stress.worst([result])
    assert ("drain-source" in stress.over(report)) is not passes


@pytest.mark.parametrize("gate, passes", [(1.64, True), (1.66, False)])
@pytest.mark.parametrize("kind", ["gate-source", "gate-drain"])
def test_gate_pairs_just_past(gate, passes, kind):
    # gate-source against VSS; gate-drain with the drain held 0 V below the source
    result = stress.largest(waves(D=[0] * 5, G=[0, gate, 0, 0, 0]), [NMOS])
    assert value(result, kind) == pytest.approx(gate)
    assert (kind in stress.over(stress.worst([result]))) is not passes


@pytest.mark.parametrize("gate, passes", [(-1.64, True), (-1.66, False)])
def test_gate_bulk_while_off(gate, passes):
    # an NMOS with its gate far below source, drain and bulk is off, so gate-bulk counts
    result = stress.largest(waves(D=[0] * 5, G=[0, 0, gate, 0, 0]), [NMOS])
    assert value(result, "gate-bulk, off") == pytest.approx(-gate)
    assert ("gate-bulk, off" in stress.over(stress.worst([result]))) is not passes


def test_gate_bulk_ignored_while_on():
    # 1.7 V over the bulk with the channel on: gate-bulk is not held, gate-source is
    result = stress.largest(waves(D=[1.0] * 5, G=[0, 1.7, 0, 0, 0]), [NMOS])
    assert value(result, "gate-bulk, off") == 0.0
    assert value(result, "gate-source") == pytest.approx(1.7)


def test_pmos_off_follows_its_source():
    # PMOS with source and drain at 1.32 V and the gate at 2.9 V is off; 1.58 V gate-bulk over VDD
    result = stress.largest(waves(S=[1.32] * 5, G=[1.32, 2.9, 1.32, 1.32, 1.32]), [PMOS])
    assert value(result, "gate-bulk, off") == pytest.approx(1.58)
    result = stress.largest(waves(S=[1.32] * 5, G=[1.32, -0.4, 1.32, 1.32, 1.32]), [PMOS])
    assert value(result, "gate-bulk, off") < 1e-9


@pytest.mark.parametrize("order", [(0.9, 1.4), (1.4, 0.9)])
def test_largest_device_in_both_orders(order):
    first = ("x1", "sg13_lv_nmos", "D1", "G", "VSS", "VSS")
    second = ("x2", "sg13_lv_nmos", "D2", "G", "VSS", "VSS")
    result = stress.largest(waves(D1=[order[0]] * 5, D2=[order[1]] * 5, G=[0] * 5), [first, second])
    assert result["drain-source"][:2] == (1.4, "x1" if order[0] > order[1] else "x2")


@pytest.mark.parametrize("order", [(0.9, 1.4), (1.4, 0.9)])
def test_worst_run_in_both_orders(order):
    runs = [stress.largest(waves(D=[level] * 5, G=[0] * 5), [NMOS], label) for level, label in zip(order, "ab")]
    report = stress.worst(runs)
    assert report["drain-source"][0] == 1.4
    assert report["drain-source"][3] == ("b" if order[1] > order[0] else "a")


@pytest.mark.parametrize("reverse", [False, True])
def test_thinnest_run_in_both_orders(reverse):
    # 1.40 V drain-source leaves 100 mV; 1.62 V gate-source leaves 30 mV, the thinner
    drain = stress.largest(waves(D=[1.40] * 5, G=[0] * 5), [NMOS], "a")
    gate = stress.largest(waves(D=[0.1] * 5, G=[1.62] * 5), [NMOS], "b")
    runs = [gate, drain] if reverse else [drain, gate]
    found = stress.thinnest(runs)
    assert next(iter(found.values()))[3] == "b"
    assert stress.margin(found) == (pytest.approx(0.03), "gate-source")


def test_margin_names_the_pair():
    found = stress.largest(waves(D=[1.46] * 5, G=[0.2] * 5), [NMOS], "a")
    assert stress.margin(found) == (pytest.approx(0.04), "drain-source")


def test_thinnest_of_no_runs_or_a_run_without_a_pair_fails():
    with pytest.raises(MeasureError):
        stress.thinnest([])
    found = stress.largest(waves(D=[1.0] * 5, G=[0] * 5), [NMOS], "a")
    del found["gate-drain"]
    with pytest.raises(MeasureError, match="no gate-drain"):
        stress.margin(found)


def test_time_of_the_largest():
    result = stress.largest(waves(D=[0, 0, 0, 1.2, 0], G=[0] * 5), [NMOS])
    assert result["drain-source"][2] == pytest.approx(3e-9)


def test_missing_vector_fails():
    with pytest.raises(MeasureError, match="v\\(xdut.g\\)"):
        stress.largest(waves(D=[0] * 5), [NMOS])


def test_not_finite_fails():
    with pytest.raises(MeasureError):
        stress.largest(waves(D=[0, np.nan, 0, 0, 0], G=[0] * 5), [NMOS])


def test_no_runs_fails():
    with pytest.raises(MeasureError):
        stress.worst([])


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        stress.read_run(tmp_path, [NMOS], "run")


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "waves.raw").write_bytes(b"Title: nothing\nNo. Variables: 2\nBinary:\n\x00\x01")
    with pytest.raises(MeasureError):
        stress.read_run(tmp_path, [NMOS], "run")


def test_raw_run_read(tmp_path):
    time = np.arange(5) * 1e-9
    write_raw(tmp_path / "waves.raw", {"time": time, "v(xdut.d)": np.full(5, 1.2), "v(xdut.g)": np.zeros(5),
                                       "v(vss)": np.zeros(5)})
    result = stress.read_run(tmp_path, [NMOS], "run")
    assert result["drain-source"][0] == pytest.approx(1.2)


# netlists

def test_schematic_devices():
    found = stress.devices("views/bootswitch.spice")
    assert len(found) == 21
    assert ("xmain", "sg13_lv_nmos", "VIN", "gate", "TOP", "VSS") in found
    assert "v(xdut.gate)" not in stress.probes(found)
    assert "v(xdut.boot_top)" in stress.probes(found)


def test_extracted_devices(tmp_path):
    path = tmp_path / "bootswitch.spice"
    path.write_text(".subckt other A B\nX9 A B A A sg13_lv_nmos w=1u l=0.13u\n.ends\n"
                    ".subckt bootswitch VDD VSS VIN TOP BOT CLK CLKP\n"
                    "X0 VSS__label15xt3 CLKP__label13xt1 BOT__label11xt1 VSS__label15xt2 sg13_lv_nmos\n"
                    "+ ad=0.19p w=1u l=0.13u\n"
                    "X6 boot_top__label1xt6 boot_bot__label0xt4 cap_cmim l=12.84u w=12.84u\n.ends\n")
    found = stress.devices(path)
    assert found == [("x0", "sg13_lv_nmos", "VSS__label15xt3", "CLKP__label13xt1", "BOT__label11xt1", "VSS__label15xt2")]
    assert stress.vector("BOT") == "v(bot)"
    assert stress.vector("BOT__label11xt1") == "v(xdut.bot__label11xt1)"


@pytest.mark.parametrize("text", [
    ".subckt bootswitch VDD\nX1 A B sg13_lv_nmos w=1u\n.ends\n",
    ".subckt bootswitch VDD\nC1 A B 1f\n.ends\n",
    ".subckt nokit VDD\nX1 A B C D sg13_lv_nmos w=1u\n.ends\n",
    ".subckt bootswitch VDD\nX1 A B C D sg13_lv_nmos w=1u\nX2 A B inner\n.ends\n",
])
def test_netlist_without_readable_devices_fails(tmp_path, text):
    path = tmp_path / "bootswitch.spice"
    path.write_text(text)
    with pytest.raises(MeasureError):
        stress.devices(path)


def test_extracted_devices_take_schematic_names():
    schematic = stress.devices("views/bootswitch.spice")
    extracted = [("x23", "sg13_lv_pmos", "VDD__label14xt6", "CLK__label12xt3", "pgate__label7xt1", "VDD__label14xt1"),
                 ("x9", "sg13_lv_nmos", "TOP__label10xt1", "gate__label6xt15", "VIN__label9xt3", "VSS__label15xt1"),
                 ("x99", "sg13_lv_nmos", "TOP__label10xt1", "clkb__label3xt1", "VIN__label9xt3", "VSS__label15xt1")]
    assert [name for name, *_ in stress.named(extracted, schematic)] == ["x23 (xpgate_up)", "x9 (xmain)", "x99"]
