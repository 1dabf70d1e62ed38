import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet  # noqa: E402


def folder_with(files):
    folder = tempfile.mkdtemp()
    for name, text in files.items():
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)
    return folder


class Printed(unittest.TestCase):
    def test_ngspice_lines(self):
        folder = folder_with({"run.log": "gain_lin            =  6.484976e+01\n"
                                         "gain_db = 3.6238167463e+01\nvector gain_db\n"
                                         "gain_db = 3.5e+01\n"})
        figures = datasheet.read_printed(folder)
        self.assertAlmostEqual(figures["gain_lin"], 64.84976)
        self.assertEqual(figures["gain_db"], 35.0)

    def test_folder_without_log_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_printed(folder_with({"run.sp": "* deck\n"}))


class Corner(unittest.TestCase):
    def test_places(self):
        self.assertEqual(datasheet.corner_of("ss_cold_vdd_1.08"), "ss_cold")
        self.assertEqual(datasheet.corner_of("ss_hot"), "ss_hot")
        self.assertEqual(datasheet.corner_of("tt temp=85"), "tt")

    def test_unknown_place_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.corner_of("nokit_cold")


class Worst(unittest.TestCase):
    def test_upper_limit_both_orders(self):
        self.assertEqual(datasheet.worst_and_best([-45.4, -42.1, -49.3], high=-40), (-42.1, -49.3))
        self.assertEqual(datasheet.worst_and_best([-49.3, -42.1, -45.4], high=-40), (-42.1, -49.3))

    def test_lower_limit_both_orders(self):
        self.assertEqual(datasheet.worst_and_best([72.1, 59.9, 85.2], low=50), (59.9, 85.2))
        self.assertEqual(datasheet.worst_and_best([85.2, 59.9, 72.1], low=50), (59.9, 85.2))

    def test_two_limits_take_the_nearer(self):
        # 34.83 is 0.33 dB from 34.5, 36.85 is 0.65 dB from 37.5
        self.assertEqual(datasheet.worst_and_best([36.24, 34.83, 36.85], 34.5, 37.5), (34.83, 36.24))
        self.assertEqual(datasheet.worst_and_best([36.85, 36.24, 34.83], 34.5, 37.5), (34.83, 36.24))
        self.assertEqual(datasheet.worst_and_best([35.2, 37.4], 34.5, 37.5), (37.4, 35.2))

    def test_samples_per_corner(self):
        records = [("ss_cold", 100.0), ("ss_cold_3", 358.0), ("ss_hot_1", 320.0), ("ss_hot_2", -400.0)]
        self.assertEqual(datasheet.per_corner(records, None, 1000.0), {"ss_cold": 358.0, "ss_hot": 320.0})

    def test_no_value_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.worst_and_best([], high=1.0)


class Values(unittest.TestCase):
    def test_reads_rows(self):
        folder = folder_with({"values.csv": "row,where,value,unit,netlist\n"
                                            "gain_max,tt,36.238,dB,schematic\n"
                                            "gain_max,ss_hot,34.832,dB,schematic\n"})
        values = datasheet.read_values(os.path.join(folder, "values.csv"))
        self.assertEqual(values["gain_max"], [("tt", 36.238), ("ss_hot", 34.832)])

    def test_garbled_value_fails(self):
        folder = folder_with({"values.csv": "row,where,value,unit,netlist\ngain_max,tt,3x,dB,schematic\n"})
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values(os.path.join(folder, "values.csv"))

    def test_missing_table_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values(os.path.join(tempfile.mkdtemp(), "values.csv"))

    def test_wrong_curve_columns_fail(self):
        folder = folder_with({"curve.txt": "1e5 2.0 3.0\n1e6 2.0 3.0\n"})
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.two_columns(os.path.join(folder, "curve.txt"))


if __name__ == "__main__":
    unittest.main()
