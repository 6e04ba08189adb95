import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTER = ROOT / "build" / "model" / "sar_tester"
CASES = ROOT / "tests" / "cases"


def tester(*arguments):
    if not TESTER.is_file():
        raise AssertionError(f"{TESTER} is missing: run make build")
    return subprocess.run([str(TESTER), *arguments], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def trim_search(case, folder):
    folder.mkdir(parents=True, exist_ok=True)
    done = tester(f"+params={CASES / f'model_{case}.params'}", f"+histograms={folder}", f"+pick={folder}")
    if done.returncode != 0:
        raise AssertionError(f"the trim search failed on the {case} array:\n{done.stdout[-2000:]}")
    code = re.search(r"^trim_code = (\d+)$", done.stdout, re.MULTILINE)
    error = re.search(r"^trim_step_err_lsb = (\S+)$", done.stdout, re.MULTILINE)
    return int(code[1]), float(error[1])


class TrimProcedure(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def test_nominal_array(self):
        code, error = trim_search("nominal", self.folder)
        self.assertEqual(code, 8)
        self.assertLess(error, 0.3)

    def test_skewed_arrays_trim_opposite_ways(self):
        more, more_error = trim_search("more_parasitic", self.folder / "more")
        less, less_error = trim_search("less_parasitic", self.folder / "less")
        self.assertLess(more, 8)
        self.assertGreater(less, 8)
        self.assertLess(max(more_error, less_error), 0.3)

    def test_missing_histogram_fails(self):
        trim_search("nominal", self.folder)
        (self.folder / "trim5.txt").unlink()
        done = tester(f"+pick={self.folder}")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no histogram for trim code 5", done.stdout)
        self.assertNotIn("trim_code =", done.stdout)

    def test_empty_histogram_fails(self):
        trim_search("nominal", self.folder)
        lines = ["histogram trim 11 hits_per_lsb 32"] + [f"{code} 0" for code in range(1024)]
        (self.folder / "trim11.txt").write_text("\n".join(lines) + "\n")
        done = tester(f"+pick={self.folder}")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("empty", done.stdout)
        self.assertNotIn("trim_code =", done.stdout)

    def test_garbled_histogram_fails(self):
        trim_search("nominal", self.folder)
        path = self.folder / "trim2.txt"
        path.write_text(path.read_text().replace("\n500 ", "\n501 ", 1))
        done = tester(f"+pick={self.folder}")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("garbled", done.stdout)


if __name__ == "__main__":
    unittest.main()
