import os
import sys

import pytest

import logic_leakage

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
KIT_NAMES = ["sg13g2_stdcell_fast_1p32V_m40C.lib", "sg13g2_stdcell_fast_1p65V_m40C.lib",
             "sg13g2_stdcell_slow_1p08V_125C.lib", "sg13g2_stdcell_slow_1p35V_125C.lib",
             "sg13g2_stdcell_typ_1p20V_25C.lib", "sg13g2_stdcell_typ_1p50V_25C.lib"]


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def liberty_folder(tmp_path, names=KIT_NAMES):
    for name in names:
        (tmp_path / name).write_text("library (x) {\n  nom_voltage : 1.2;\n  nom_temperature : 25;\n")
    return str(tmp_path)


# Report parsing
def test_leakage_of_a_report():
    report = read_case("leakage_report.txt")
    assert logic_leakage.leakage_watts(report) == pytest.approx(1.155056e-07, rel=1e-9)
    assert logic_leakage.cell_counts(report) == (732, 0)


@pytest.mark.parametrize("change", [
    lambda text: "",
    lambda text: text.replace("Leakage", "Leak"),
    lambda text: text.replace("Total                3.069254e-04", "Totals               3.069254e-04"),
    lambda text: text + "Total 1 2 3 4 100.0%\n",
    lambda text: text.replace("1.155056e-07", "n/a"),
    lambda text: text.replace("1.155056e-07", "0.000000e+00"),
    lambda text: text.replace("1.155056e-07 3.570398e-04 100.0%", ""),
])
def test_garbled_report_refused(change):
    with pytest.raises(logic_leakage.LeakageError):
        logic_leakage.leakage_watts(change(read_case("leakage_report.txt")))


@pytest.mark.parametrize("change", [
    lambda text: text.replace("instances = 732\n", ""),
    lambda text: text.replace("without_liberty = 0\n", ""),
    lambda text: text + "instances = 5\n",
])
def test_cell_counts_refused(change):
    with pytest.raises(logic_leakage.LeakageError):
        logic_leakage.cell_counts(change(read_case("leakage_report.txt")))


# OpenSTA on the kit's typical Liberty
def test_known_leakage_of_three_gates(tmp_path):
    liberty = logic_leakage.liberty_for("tt", 1.2)
    report, instances = logic_leakage.power_report(str(tmp_path), os.path.join(CASES, "leakage_gates.v"), liberty)
    # The Liberty's leakage in each input state, every state equally likely
    inverter = (82.469 + 43.5374) / 2
    nand = (49.0589 + 67.7793 + 43.355 + 164.789) / 4
    assert instances == 3
    assert logic_leakage.leakage_watts(report) == pytest.approx((2 * inverter + nand) * 1e-12, rel=1e-4)


def test_cell_without_liberty_refused(tmp_path):
    liberty = logic_leakage.liberty_for("tt", 1.2)
    with pytest.raises(logic_leakage.LeakageError):
        logic_leakage.power_report(str(tmp_path), os.path.join(CASES, "leakage_unknown_cell.v"), liberty)


def test_missing_netlist_refused(tmp_path):
    liberty = logic_leakage.liberty_for("tt", 1.2)
    with pytest.raises(logic_leakage.LeakageError):
        logic_leakage.power_report(str(tmp_path), str(tmp_path / "absent.v"), liberty)


def test_error_line_with_exit_zero_refused(tmp_path):
    command = [sys.executable, "-c", "print('[ERROR ORD-2010] no technology has been read.')"]
    with pytest.raises(logic_leakage.LeakageError):
        logic_leakage.run(command, str(tmp_path), "tool.log")


# Liberty of the corner
@pytest.mark.parametrize("process, vdd, expected", [
    ("tt", 1.2, "sg13g2_stdcell_typ_1p20V_25C.lib"),
    ("tt", 1.45, "sg13g2_stdcell_typ_1p50V_25C.lib"),
    ("ss", 1.08, "sg13g2_stdcell_slow_1p08V_125C.lib"),
    ("ss", 1.3, "sg13g2_stdcell_slow_1p35V_125C.lib"),
    ("ff", 1.32, "sg13g2_stdcell_fast_1p32V_m40C.lib"),
    ("ff", 1.6, "sg13g2_stdcell_fast_1p65V_m40C.lib"),
])
def test_liberty_by_process_and_supply(tmp_path, process, vdd, expected):
    folder = liberty_folder(tmp_path)
    assert logic_leakage.liberty_for(process, vdd, folder) == os.path.join(folder, expected)


def test_liberty_refused(tmp_path):
    folder = liberty_folder(tmp_path, KIT_NAMES[:2])
    with pytest.raises(logic_leakage.LeakageError):
        logic_leakage.liberty_for("sf", 1.2, folder)
    with pytest.raises(logic_leakage.LeakageError):
        logic_leakage.liberty_for("tt", 1.2, folder)
    with pytest.raises(logic_leakage.LeakageError):
        logic_leakage.liberty_for("tt", 1.2, str(tmp_path / "nokit"))


def test_liberty_conditions(tmp_path):
    path = tmp_path / "corner.lib"
    path.write_text("library (x) {\n  nom_temperature : -40;\n  nom_voltage : 1.32;\n")
    assert logic_leakage.liberty_conditions(str(path)) == (1.32, -40.0)
    path.write_text("library (x) {\n  nom_voltage : 1.32;\n")
    with pytest.raises(logic_leakage.LeakageError):
        logic_leakage.liberty_conditions(str(path))
    with pytest.raises(logic_leakage.LeakageError):
        logic_leakage.liberty_conditions(str(tmp_path / "absent.lib"))


def test_note_says_which_way(tmp_path):
    hot = tmp_path / "hot.lib"
    hot.write_text("nom_voltage : 1.08;\nnom_temperature : 125;\n")
    cold = tmp_path / "cold.lib"
    cold.write_text("nom_voltage : 1.32;\nnom_temperature : -40;\n")
    assert "overstates" in logic_leakage.corner_note("ss", 1.08, -20, str(hot))
    assert "understates" in logic_leakage.corner_note("ff", 1.32, 85, str(cold))
    near = logic_leakage.corner_note("ff", 1.32, -40, str(cold))
    assert "states the" not in near


def test_corner_must_be_given(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(logic_leakage.LeakageError):
        logic_leakage.corner_leakage(str(tmp_path))
