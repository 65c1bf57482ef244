import io
import os
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from unittest import mock

from frast import ngspice, runlog

CASES = Path(__file__).resolve().parent / "cases" / "runlog"
MESSAGES = {"nodeset": "log_nodeset_warnings", "gmin": "log_gmin_stepping", "source": "log_source_stepping",
            "singular": "log_singular_matrix", "transient": "log_transient_op"}


def post(path):
    """The post script on one log, as signoff calls it: its figures and its exit status."""
    out, err = io.StringIO(), io.StringIO()
    with mock.patch.dict(os.environ, {"SIGNOFF_DIR": str(path.parent)}), redirect_stdout(out), redirect_stderr(err):
        status = runlog.main([])
    return ngspice.parse_figures(out.getvalue()), status


class RunLogTest(unittest.TestCase):

    def test_clean_log_counts_nothing(self):
        found = runlog.counts((CASES / "clean.log").read_text())
        self.assertEqual(found, {name: 0 for name in MESSAGES.values()})

    def test_each_message_counts_once_and_no_other(self):
        for case, figure in MESSAGES.items():
            with self.subTest(case=case):
                found = runlog.counts((CASES / f"{case}.log").read_text())
                self.assertEqual(found[figure], 1)
                self.assertEqual(sum(found.values()), 1)

    def test_post_script_prints_every_count(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "run.log"
            log.write_text((CASES / "gmin.log").read_text())
            figures, status = post(log)
        self.assertEqual(status, 0)
        self.assertEqual(figures, {name: (1.0 if name == "log_gmin_stepping" else 0.0) for name in MESSAGES.values()})

    def test_truncated_log_fails(self):
        with self.assertRaises(runlog.LogError):
            runlog.counts((CASES / "truncated.log").read_text())
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "run.log"
            log.write_text((CASES / "truncated.log").read_text())
            figures, status = post(log)
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            figures, status = post(Path(folder) / "run.log")
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})

    def test_missing_run_folder_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True), redirect_stderr(io.StringIO()):
            self.assertNotEqual(runlog.main([]), 0)


if __name__ == "__main__":
    unittest.main()
