import copy
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
import unittest

import yaml

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import check_limits
import figures
import thd

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", "..", ".."))
DATASHEET = os.path.join(ROOT, "cace", "buffer", "buffer.yaml")
LEFT_OUT = os.path.join(ROOT, "cace", "buffer", "left_out.toml")
TABLE = os.path.join(ROOT, "signoff", "buffer.limits.toml")
CONFIG = os.path.join(ROOT, "signoff", "buffer.toml")
TEMPLATES = os.path.join(ROOT, "cace", "buffer", "templates")

SLEW_LOG = """Circuit: ** sch_path: /work/main/build/cace/buffer/runs/run_x/parameters/slew/run_0/slew.sch
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
rise_10             =  1.018831e-06
charge_rise         =  -1.25838e-12 from=  1.00000e-06 to=  6.00000e-06
qfg_n_min           =  -1.429854e+00 at=  1.017932e-06
sr_rise = 6.427323e+00
sr_fall = 4.585343e+00
"""


def write(folder, name, text):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)


# Ten periods of 100 kHz on 1024 points, with a second and a third harmonic
def thd_record(second, third):
    count = 1024
    step = 100e-6 / count
    lines = []
    for index in range(count):
        phase = 2 * math.pi * 100e3 * index * step
        value = 1.65 + math.sin(phase) + second * math.sin(2 * phase) + third * math.sin(3 * phase)
        lines.append(f"{50e-6 + index * step:.12e} {value:.12e}")
    return "\n".join(lines) + "\n"


# FIGURE READER
class ReadFigures(unittest.TestCase):
    def test_meas_lines_with_from_and_at(self):
        read = figures.read_figures(SLEW_LOG)
        self.assertEqual(read["sr_fall"], [4.585343])
        self.assertEqual(read["charge_rise"], [-1.25838e-12])
        self.assertEqual(read["qfg_n_min"], [-1.429854])
        self.assertNotIn("TEMP", read)

    def test_ngspice_error_fails(self):
        with self.assertRaises(ValueError):
            figures.read_figures(SLEW_LOG, "Error: measure  fall_10  when(WHEN) : out of interval\n")

    def test_postprocess_reads_run_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "ngspice_stdout.out", SLEW_LOG)
            self.assertEqual(figures.postprocess({}, {"simpath": folder})["sr_rise"], [6.427323])


# OWN DFT OF THE THD RECORD
class OwnDft(unittest.TestCase):
    def run_folder(self, folder, deck_db):
        write(folder, "record.txt", thd_record(0.01, 0.005))
        write(folder, "ngspice_stdout.out", f"thd_db = {deck_db:.6e}\npoints = 4.097000e+03\n")
        return thd.postprocess({}, {"simpath": folder})

    def test_agreeing_record(self):
        expected = 10 * math.log10(0.01 ** 2 + 0.005 ** 2)
        with tempfile.TemporaryDirectory() as folder:
            read = self.run_folder(folder, expected)
            self.assertAlmostEqual(read["thd_own_db"][0], expected, places=3)
            self.assertLess(read["thd_fft_diff_db"][0], 1e-3)
            self.assertEqual(read["thd_db"], [float(f"{expected:.6e}")])
            self.assertTrue(os.path.islink(os.path.join(folder, "run.log")))

    def test_deck_figure_far_off_fails(self):
        expected = 10 * math.log10(0.01 ** 2 + 0.005 ** 2)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ValueError):
                self.run_folder(folder, expected + 2)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "ngspice_stdout.out", "thd_db = -4.5e+01\n")
            with self.assertRaises(ValueError):
                thd.postprocess({}, {"simpath": folder})


# TESTBENCHES
# Each template feeds the buffer as signoff does: the config's [spice]
# includes in its order, then the DUT, then the bench of its own name.
class Templates(unittest.TestCase):
    def setUp(self):
        with open(DATASHEET) as datasheet_file:
            self.datasheet = yaml.safe_load(datasheet_file)
        with open(CONFIG, "rb") as config_file:
            self.includes = tomllib.load(config_file)["spice"]["include"]

    def test_includes_in_order(self):
        templates = {parameter["tool"]["ngspice"]["template"] for parameter in self.datasheet["parameters"].values()}
        for template in sorted(templates):
            with open(os.path.join(TEMPLATES, template)) as template_file:
                text = template_file.read()
            found = re.findall(r"^\.include (\S+)$", text, re.MULTILINE)
            bench = template.rsplit(".", 1)[0]
            expected = ([r"CACE\{root\}/cace/buffer/corners/CACE\{corner\}.spice"]
                        + [r"CACE\{root\}/" + include for include in self.includes]
                        + [r"CACE\{DUT_path\}", rf"CACE\{{root\}}/benches/buffer/{bench}.sp"])
            self.assertEqual(found, expected, template)

    def test_conditions_set_as_parameters(self):
        for name, parameter in self.datasheet["parameters"].items():
            template = parameter["tool"]["ngspice"]["template"]
            with open(os.path.join(TEMPLATES, template)) as template_file:
                text = template_file.read()
            for condition in parameter.get("conditions") or {}:
                self.assertIn(rf".param {condition}=CACE\{{{condition}\}}", text, name)

    def test_corner_files(self):
        with open(TABLE, "rb") as table_file:
            table = tomllib.load(table_file)
        for corner in table["corner"]:
            with open(os.path.join(ROOT, "cace", "buffer", "corners", corner["name"] + ".spice")) as corner_file:
                text = corner_file.read()
            self.assertIn(f".lib cornerMOShv.lib mos_{corner['process']}\n", text)
            self.assertIn(f".lib cornerRES.lib res_{corner.get('res', 'typ')}\n", text)
            self.assertIn(f".lib cornerCAP.lib cap_{corner.get('cap', 'typ')}\n", text)
            self.assertIn(f".temp {corner['temp']}\n", text)


# LIMITS AGAINST THE LOCKED TABLE
class CheckLimits(unittest.TestCase):
    def setUp(self):
        with open(DATASHEET) as datasheet_file:
            self.datasheet = yaml.safe_load(datasheet_file)
        with open(TABLE, "rb") as table_file:
            self.table = tomllib.load(table_file)
        with open(LEFT_OUT, "rb") as left_out_file:
            self.left_out = tomllib.load(left_out_file)

    def differences(self, datasheet=None, table=None, left_out=None):
        return check_limits.compare(datasheet or self.datasheet, table or self.table, left_out or self.left_out)

    def test_committed_datasheet_matches(self):
        self.assertEqual(self.differences(), [])

    def test_max_just_past(self):
        changed = copy.deepcopy(self.datasheet)
        changed["parameters"]["static"]["spec"]["idd_max_ua"]["maximum"]["value"] = 20.001
        self.assertTrue(self.differences(changed))

    def test_min_just_past(self):
        changed = copy.deepcopy(self.datasheet)
        changed["parameters"]["bandwidth"]["spec"]["bw_mhz"]["minimum"]["value"] = 3.999
        self.assertTrue(self.differences(changed))

    def test_table_limit_changed(self):
        changed = copy.deepcopy(self.table)
        next(row for row in changed["spec"] if row["name"] == "thd_47p")["max"] = -40.001
        self.assertTrue(self.differences(table=changed))

    def test_stretch_row_gating(self):
        changed = copy.deepcopy(self.datasheet)
        del changed["parameters"]["psrr"]["spec"]["psrr_db"]["stretch"]
        self.assertTrue(self.differences(changed))
        changed = copy.deepcopy(self.datasheet)
        changed["parameters"]["thd"]["spec"]["thd_db"]["stretch"] = True
        self.assertTrue(self.differences(changed))

    def test_stretch_display_name(self):
        changed = copy.deepcopy(self.datasheet)
        changed["parameters"]["output_noise"]["spec"]["vn_out_uv"]["display"] = "Output noise (uV rms)"
        self.assertTrue(self.differences(changed))
        changed = copy.deepcopy(self.datasheet)
        changed["parameters"]["slew"]["spec"]["sr_fall"]["display"] = "Falling slew rate (V/us), stretch row"
        self.assertTrue(self.differences(changed))

    def test_entry_that_cannot_fail(self):
        changed = copy.deepcopy(self.datasheet)
        changed["parameters"]["slew"]["spec"]["sr_fall"]["minimum"]["fail"] = False
        self.assertTrue(self.differences(changed))

    def test_missing_row(self):
        changed = copy.deepcopy(self.datasheet)
        del changed["parameters"]["input_capacitance"]
        self.assertTrue(self.differences(changed))

    def test_extra_entry(self):
        changed = copy.deepcopy(self.datasheet)
        changed["parameters"]["extra"] = copy.deepcopy(changed["parameters"]["bandwidth"])
        self.assertTrue(self.differences(changed))

    def test_at_values(self):
        changed = copy.deepcopy(self.datasheet)
        changed["parameters"]["bandwidth"]["conditions"]["vin"]["enumerate"] = [0.3, 3.0]
        self.assertTrue(self.differences(changed))
        changed = copy.deepcopy(self.datasheet)
        changed["parameters"]["bandwidth"]["conditions"]["cload"]["enumerate"] = ["10p", "47p"]
        self.assertTrue(self.differences(changed))
        changed = copy.deepcopy(self.datasheet)
        changed["parameters"]["thd"]["conditions"]["cload"]["enumerate"] = ["68p"]
        self.assertTrue(self.differences(changed))

    def test_sweep_a_row_does_not_name(self):
        changed = copy.deepcopy(self.datasheet)
        changed["parameters"]["static"]["conditions"] = {"vin": {"enumerate": [0.3, 1.65]}}
        self.assertTrue(self.differences(changed))
        changed = copy.deepcopy(self.datasheet)
        changed["parameters"]["output_noise"]["conditions"] = {"vdd": {"enumerate": [3.0, 3.6]}}
        self.assertTrue(self.differences(changed))

    def test_corner_missing(self):
        changed = copy.deepcopy(self.datasheet)
        changed["default_conditions"]["corner"]["enumerate"].remove("ss_hot_rbcs")
        self.assertTrue(self.differences(changed))

    def test_mismatch_row_must_be_left_out(self):
        changed = copy.deepcopy(self.left_out)
        changed["row"] = [row for row in changed["row"] if row["name"] != "static_current_mismatch"]
        self.assertTrue(self.differences(left_out=changed))

    def test_left_out_row_needs_reason(self):
        changed = copy.deepcopy(self.left_out)
        changed["row"][0]["reason"] = " "
        self.assertTrue(self.differences(left_out=changed))

    def test_left_out_row_not_in_table(self):
        changed = copy.deepcopy(self.left_out)
        changed["row"].append({"name": "gain", "reason": "no bench"})
        self.assertTrue(self.differences(left_out=changed))

    def test_left_out_row_named_twice(self):
        changed = copy.deepcopy(self.left_out)
        changed["row"].append(copy.deepcopy(changed["row"][-1]))
        self.assertTrue(self.differences(left_out=changed))

    def test_held_row_left_out(self):
        changed = copy.deepcopy(self.left_out)
        changed["row"].append({"name": "psrr", "reason": "bench not ready"})
        self.assertTrue(self.differences(left_out=changed))

    def test_garbled_datasheet_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            garbled = os.path.join(folder, "buffer.yaml")
            write(folder, "buffer.yaml", "parameters: [unclosed\n")
            result = subprocess.run([sys.executable, os.path.join(os.path.dirname(__file__), "check_limits.py"),
                                     garbled, TABLE, LEFT_OUT], capture_output=True)
            self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
