import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import tia_caps  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "tia_caps.py")
KIT_MODELS = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "ngspice", "models")

PARAMETERS = """.model sg13g2_lv_nmos_psp psp103va type = +1
+ cjorbot = '0.001*sg13g2_lv_nmos_cjorbot' cjorsti = '2e-11*sg13g2_lv_nmos_cjorsti'
+ cjorgat = '3e-11*sg13g2_lv_nmos_cjorgat'
.model sg13g2_lv_pmos_psp psp103va type = -1
+ cjorbot = '0.002*sg13g2_lv_pmos_cjorbot' cjorsti = '4e-11*sg13g2_lv_pmos_cjorsti'
+ cjorgat = '5e-11*sg13g2_lv_pmos_cjorgat'
"""
CORNERS = "".join(f""".LIB mos_{name}
  .param sg13g2_lv_nmos_cjorbot= {scale}
  .param sg13g2_lv_nmos_cjorsti= {scale}
  .param sg13g2_lv_nmos_cjorgat= {scale}
  .param sg13g2_lv_pmos_cjorbot= {scale}
  .param sg13g2_lv_pmos_cjorsti= {scale}
  .param sg13g2_lv_pmos_cjorgat= {scale}
.ENDL mos_{name}
""" for name, scale in (("tt", "1.0000"), ("ss", "1.0800")))
JUNCTION = {"sg13_lv_nmos": (1e-3, 2e-11, 3e-11), "sg13_lv_pmos": (2e-3, 4e-11, 5e-11)}
HALVES = ["INP", "INN", "XP", "XN", "GP", "GN", "OUTP", "OUTN"]


def netlist(capacitors, transistors=()):
    lines = [".subckt tia VDD VSS INP INN GP GN XP XN OUTP OUTN"]
    lines += [f"Cw{n} {a} {b} {value}f" for n, (a, b, value) in enumerate(capacitors)]
    lines += list(transistors) + [".ends tia"]
    return lines


def base():
    return [(net, "VSS", 10.0) for net in HALVES]


def swap(capacitors):
    other = {**{p: n for p, n in zip(HALVES[::2], HALVES[1::2])}, **{n: p for p, n in zip(HALVES[::2], HALVES[1::2])}}
    return [(other.get(a, a), other.get(b, b), value) for a, b, value in capacitors]


def figures(capacitors, transistors=()):
    return tia_caps.report(*tia_caps.read_cell(netlist(capacitors, transistors)), JUNCTION)[0]


class Junction(unittest.TestCase):
    def test_known_device(self):
        line = "X1 XP g VSS VSS sg13_lv_nmos ad=1p pd=6u as=2p ps=8u w=2u l=0.13u"
        caps, devices = tia_caps.read_cell(netlist(base(), [line]))
        totals = tia_caps.junction_capacitance(devices, JUNCTION)
        # bottom 1e-3 F/m2, sidewall 2e-11 F/m beyond the 2 um gate edge, gate edge 3e-11 F/m
        self.assertAlmostEqual(totals["XP"] * 1e15, 1.0 + 0.08 + 0.06)
        self.assertAlmostEqual(totals["VSS"] * 1e15, 2.0 + 0.12 + 0.06)

    def test_pmos_takes_its_own_parameters(self):
        line = "X1 XP g vsp vsp sg13_lv_pmos ad=1p pd=2u as=0 ps=0 w=2u l=0.5u"
        totals = tia_caps.junction_capacitance(tia_caps.read_cell(netlist(base(), [line]))[1], JUNCTION)
        self.assertAlmostEqual(totals["XP"] * 1e15, 2.0 + 0.1)

    def test_parameters_from_model_files(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, tia_caps.PARAMETER_FILE), "w") as handle:
                handle.write(PARAMETERS)
            with open(os.path.join(folder, tia_caps.CORNER_FILE), "w") as handle:
                handle.write(CORNERS)
            typical = tia_caps.read_junction(folder, "tt")
            slow = tia_caps.read_junction(folder, "ss")
            self.assertEqual(typical["sg13_lv_nmos"], (1e-3, 2e-11, 3e-11))
            self.assertAlmostEqual(slow["sg13_lv_pmos"][0], 2.16e-3)
            self.assertAlmostEqual(slow["sg13_lv_pmos"][2], 5.4e-11)
            for process in ("ff", "xx"):
                with self.assertRaises(tia_caps.BenchError):
                    tia_caps.read_junction(folder, process)
            with self.assertRaises(tia_caps.BenchError):
                tia_caps.read_junction(os.path.join(folder, "none"), "tt")

    def test_parameters_of_the_kit(self):
        nmos = tia_caps.read_junction(KIT_MODELS, "tt")["sg13_lv_nmos"]
        self.assertAlmostEqual(nmos[0], 0.00097636)
        self.assertAlmostEqual(tia_caps.read_junction(KIT_MODELS, "ff")["sg13_lv_nmos"][0], 0.00097636 * 0.92)


class Report(unittest.TestCase):
    def test_node_capacitance_is_wiring_and_junction(self):
        line = "X1 XP g VSS VSS sg13_lv_nmos ad=1p pd=6u as=0 ps=0 w=2u l=0.13u"
        result = figures(base() + [("XP", "XN", 2.0)], [line])
        self.assertAlmostEqual(result["x_p_ff"], 12.0 + 1.14)
        self.assertAlmostEqual(result["x_n_ff"], 12.0)
        self.assertAlmostEqual(result["x_cap_diff_ff"], 1.14)
        self.assertAlmostEqual(result["in_cap_diff_ff"], 0.0)

    def test_worst_shared_difference_either_way(self):
        capacitors = base() + [("INP", "CMS", 3.0), ("INN", "VSS", 2.0), ("INN", "VPRE", 0.4)]
        for case in (capacitors, swap(capacitors)):
            result = figures(case)
            self.assertAlmostEqual(result["in_shared_diff_ff"], 3.0)
            self.assertAlmostEqual(result["in_cap_diff_ff"], 0.6)
            self.assertAlmostEqual(result["x_shared_diff_ff"], 0.0)

    def test_cross_half_difference(self):
        capacitors = base() + [("INP", "XN", 0.7), ("XP", "INN", 0.2), ("GP", "OUTN", 0.3)]
        for case in (capacitors, swap(capacitors)):
            result = figures(case)
            self.assertAlmostEqual(result["cross_in_x_diff_ff"], 0.5)
            self.assertAlmostEqual(result["cross_g_out_diff_ff"], 0.3)
            self.assertAlmostEqual(result["cross_in_g_diff_ff"], 0.0)

    def test_quiet_and_logic_nets_take_the_largest(self):
        capacitors = base() + [("XN", "VPRE", 0.9), ("XP", "VPRE", 0.3), ("GP", "BYP", 0.4), ("PD", "OUTN", 0.6)]
        for case in (capacitors, swap(capacitors)):
            result = figures(case)
            self.assertAlmostEqual(result["vpre_ff"], 0.9)
            self.assertAlmostEqual(result["logic_ff"], 0.6)
            self.assertAlmostEqual(result["dio_ff"], 0.0)

    def test_missing_half_net_fails(self):
        with self.assertRaises(tia_caps.BenchError):
            figures([(net, "VSS", 1.0) for net in HALVES if net != "GN"])


class Reading(unittest.TestCase):
    def test_bad_netlists_fail(self):
        with self.assertRaises(tia_caps.BenchError):
            tia_caps.read_cell(["* empty"])
        with self.assertRaises(tia_caps.BenchError):
            tia_caps.read_cell(netlist([]))
        with self.assertRaises(tia_caps.NetlistError):
            tia_caps.read_cell(netlist(base())[:1] + ["Cw0 INP VSS 1x"] + [".ends"])
        with self.assertRaises(tia_caps.BenchError):
            tia_caps.read_cell(netlist(base())[:1] + ["Cw0 INP VSS"] + [".ends"])

    def run_script(self, path, environment):
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        env.update(environment)
        if path:
            env["SIGNOFF_NETLIST"] = path
        return subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env)

    def test_command(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "cells.spice")
            with open(path, "w") as handle:
                handle.write("\n".join(netlist(base() + [("XP", "VPRE", 0.25)])) + "\n")
            result = self.run_script(path, {"SIGNOFF_PROCESS": "tt"})
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("vpre_ff = 0.250", result.stdout)
            self.assertNotEqual(self.run_script(path, {}).returncode, 0)
            self.assertNotEqual(self.run_script(os.path.join(folder, "none"), {"SIGNOFF_PROCESS": "tt"}).returncode, 0)
            self.assertNotEqual(self.run_script(path, {"SIGNOFF_PROCESS": "zz"}).returncode, 0)


if __name__ == "__main__":
    unittest.main()
