import numpy as np
import pytest

from taffeta.measure import ELEMENTS, MeasureError
from taffeta.operating import margins, parameter, read_subcircuits, steering_devices

WEIGHTS = [1, 2, 4, 8] + [16] * 15


def extracted_netlist(path, dummy=True):
    """An array and a switch row written as an extractor would: devices numbered in no order."""
    lines = [".subckt array VSS VBN VBC " + " ".join(ELEMENTS)]
    number = 0
    unit = 0
    for element, weight in zip(ELEMENTS, WEIGHTS):
        for _ in range(weight):
            lines.append(f"X{number} {element} VBC tail_{unit} VSS sg13_lv_nmos w=1u l=4u")
            lines.append(f"X{number + 1} tail_{unit} VBN VSS VSS sg13_lv_nmos w=1u l=40u")
            number += 2
            unit += 1
    if dummy:
        lines.append(f"X{number} VSS VBC tail_dummy VSS sg13_lv_nmos w=1u l=4u")
        lines.append(f"X{number + 1} tail_dummy VBN VSS VSS sg13_lv_nmos w=1u l=40u")
    lines.append(".ends")
    lines.append(".subckt switches VSS OUTP OUTN " + " ".join(ELEMENTS))
    lines.append("+ " + " ".join(f"GP{index}" for index in range(19)) + " " + " ".join(f"GN{index}" for index in range(19)))
    for index, element in enumerate(ELEMENTS):
        lines.append(f"X{2 * index} OUTN GN{index} {element} VSS sg13_lv_nmos w=1u l=1u")
        lines.append(f"X{2 * index + 1} OUTP GP{index} {element} VSS sg13_lv_nmos w=1u l=1u")
    lines.append(".ends")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_devices_are_found_by_their_connections(tmp_path):
    devices = steering_devices(read_subcircuits(extracted_netlist(tmp_path / "cells.spice")))
    assert len(devices["cascode"]) == 255 and len(devices["unit"]) == 255 and len(devices["switch"]) == 38
    array = {path.rsplit(".", 1)[1] for kind in ("cascode", "unit") for path, _ in devices[kind]}
    assert "x510" not in array and "x511" not in array
    switches = dict(devices["switch"])
    assert switches["xdut.xanalog.xswitches.x1"] == "full"
    assert switches["xdut.xanalog.xswitches.x0"] == "zero"


def test_devices_are_found_with_drain_and_source_swapped(tmp_path):
    netlist = extracted_netlist(tmp_path / "cells.spice")
    text = netlist.read_text()
    text = text.replace("X0 B0 VBC tail_0 VSS", "X0 tail_0 VBC B0 VSS")
    text = text.replace("X1 tail_0 VBN VSS VSS", "X1 VSS VBN tail_0 VSS")
    text = text.replace("X1 OUTP GP0 B0 VSS", "X1 B0 GP0 OUTP VSS")
    netlist.write_text(text)
    devices = steering_devices(read_subcircuits(netlist))
    assert "xdut.xanalog.xarray.x0" in dict(devices["cascode"])
    assert "xdut.xanalog.xarray.x1" in dict(devices["unit"])
    assert dict(devices["switch"])["xdut.xanalog.xswitches.x1"] == "full"


def test_a_missing_unit_is_refused(tmp_path):
    netlist = extracted_netlist(tmp_path / "cells.spice")
    text = netlist.read_text().replace("X1 tail_0 VBN VSS VSS", "X1 tail_0 VBC VSS VSS")
    netlist.write_text(text)
    with pytest.raises(MeasureError, match="254 unit"):
        steering_devices(read_subcircuits(netlist))


def test_a_missing_netlist_or_subcircuit_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_subcircuits(tmp_path / "none.spice")
    (tmp_path / "cells.spice").write_text(".subckt array VSS\n.ends\n")
    with pytest.raises(MeasureError, match="switches"):
        steering_devices(read_subcircuits(tmp_path / "cells.spice"))


def table(devices, margin_of):
    """Operating-point vectors with VDS - VDSAT given by margin_of(path, code)."""
    vectors = {"scale": np.array([0.0, 1.0])}
    for group in devices.values():
        for path, _ in group:
            vectors[parameter(path, "vdss")] = np.array([0.1, 0.1])
            vectors[parameter(path, "vds")] = np.array([0.1 + margin_of(path, 0), 0.1 + margin_of(path, 1)])
    return vectors


@pytest.mark.parametrize("cascode, unit", [(0.07, 0.04), (0.04, 0.07)])
def test_margins_pick_each_kind_worst_in_both_orders(tmp_path, cascode, unit):
    devices = steering_devices(read_subcircuits(extracted_netlist(tmp_path / "cells.spice")))
    worst_cascode = devices["cascode"][7][0]
    worst_unit = devices["unit"][200][0]

    def margin_of(path, code):
        return {worst_cascode: cascode, worst_unit: unit}.get(path, 0.2)

    figures = margins(table(devices, margin_of), devices)
    assert figures["cascode_margin_mv"] == pytest.approx(cascode * 1e3)
    assert figures["unit_margin_mv"] == pytest.approx(unit * 1e3)
    assert figures["margin_mv"] == pytest.approx(min(cascode, unit) * 1e3)


def test_an_off_switch_does_not_count(tmp_path):
    devices = steering_devices(read_subcircuits(extracted_netlist(tmp_path / "cells.spice")))
    outp_switch = "xdut.xanalog.xswitches.x1"

    def margin_of(path, code):
        if path == outp_switch:
            return -0.3 if code == 0 else 0.06
        return 0.2

    figures = margins(table(devices, margin_of), devices)
    assert figures["switch_margin_mv"] == pytest.approx(60)


def test_margins_refuse_a_missing_vector_or_a_wrong_sweep(tmp_path):
    devices = steering_devices(read_subcircuits(extracted_netlist(tmp_path / "cells.spice")))
    vectors = table(devices, lambda path, code: 0.2)
    del vectors[parameter(devices["unit"][3][0], "vdss")]
    with pytest.raises(MeasureError, match="missing"):
        margins(vectors, devices)
    vectors = table(devices, lambda path, code: 0.2)
    vectors["scale"] = np.array([0.0, 0.0])
    with pytest.raises(MeasureError, match="0x00 and 0xFF"):
        margins(vectors, devices)
