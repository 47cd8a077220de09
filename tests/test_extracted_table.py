import importlib.util
import os
import tempfile
import unittest

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench", "extracted_table.py")
SPEC = importlib.util.spec_from_file_location("extracted_table", SCRIPT)
extracted_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(extracted_table)
read_values, table = extracted_table.read_values, extracted_table.table


def write_csv(lines):
    handle = tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False)
    handle.write("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    handle.close()
    return handle.name


def rows_at(corner, ghz, trim_up, trim_down, step, untrimmed, iq_errors):
    where = f"{corner} fvco_ghz={ghz}"
    lines = [f"trim_up,{where},{trim_up},deg,schematic", f"trim_down,{where},{trim_down},deg,schematic",
             f"trim_step,{where},{step},deg,schematic", f"poly_error_untrimmed,{where},{untrimmed},deg,schematic"]
    lines += [f"iq_error_untrimmed,{where} sample {index + 1},{3 + value},deg,schematic" for index, value in enumerate(iq_errors)]
    return lines + [f"iq_error,{where} sample {index + 1},{value},deg,schematic" for index, value in enumerate(iq_errors)]


def full(scale=1.0, iq_errors=(0.2, 0.9, 0.4)):
    lines = []
    for corner in ("tt", "ss_hot", "ff_cold"):
        lines += rows_at(corner, 0.25, 4.5 * scale, -4.2 * scale, 0.2, -3.1, iq_errors)
    return lines


class ExtractedTableTest(unittest.TestCase):
    def tearDown(self):
        for path in getattr(self, "paths", []):
            os.unlink(path)

    def make(self, lines):
        path = write_csv(lines)
        self.paths = getattr(self, "paths", []) + [path]
        return path

    def test_worst_sample_and_both_columns(self):
        schematic = self.make(full())
        extracted = self.make(full(scale=0.9, iq_errors=(1.3, 0.1, 0.5)))
        text = table(read_values(schematic), read_values(extracted), schematic, extracted)
        tt = [line for line in text.splitlines() if line.startswith("tt")][0].split()
        # trim up, trim down, step, untrimmed, untrimmed samples, iq_error: schematic then extracted
        self.assertEqual(tt[2:], ["+4.50", "+4.05", "-4.20", "-3.78", "+0.20", "+0.20", "-3.10", "-3.10", "+3.90", "+4.30",
                                  "+0.90", "+1.30"])

    def test_worst_in_either_order(self):
        forward = self.make(full(iq_errors=(0.2, 0.9)))
        backward = self.make(full(iq_errors=(0.9, 0.2)))
        values = [table(read_values(path), read_values(path), path, path) for path in (forward, backward)]
        self.assertEqual(values[0], values[1])

    def test_untrimmed_keeps_its_sign(self):
        lines = rows_at("tt", 0.25, 4.5, -4.2, 0.2, 1.0, (0.1,)) + rows_at("tt", 0.25, 4.5, -4.2, 0.2, -2.0, (0.3,))
        path = self.make(lines)
        row = [line for line in table(read_values(path), read_values(path), path, path).splitlines()
               if line.startswith("tt")][0].split()
        self.assertEqual(row[8], "-2.00")

    def test_missing_row_fails(self):
        schematic = self.make(full())
        extracted = self.make([line for line in full() if not line.startswith("trim_step,ss_hot")])
        with self.assertRaises(ValueError):
            table(read_values(schematic), read_values(extracted), schematic, extracted)

    def test_garbled_value_fails(self):
        path = self.make(full()[:-1] + ["iq_error,tt fvco_ghz=0.25 sample 9,n/a,deg,schematic"])
        with self.assertRaises(ValueError):
            read_values(path)

    def test_no_columns_fails(self):
        handle = tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False)
        handle.write("garbage\n1\n")
        handle.close()
        self.paths = [handle.name]
        with self.assertRaises(ValueError):
            read_values(handle.name)


if __name__ == "__main__":
    unittest.main()
