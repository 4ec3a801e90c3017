import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import bench_times  # noqa: E402


class BenchTimes(unittest.TestCase):
    def setUp(self):
        self.spec = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.spec)

    def run_folder(self, bench, run, start, end, command=False):
        folder = os.path.join(self.spec, bench, run)
        os.makedirs(folder)
        cmd, log = ("command.log.cmd", "command.log") if command else ("run.log.cmd", "run.log")
        for name, when in ((cmd, start), (log, end)):
            path = os.path.join(folder, name)
            open(path, "w").close()
            os.utime(path, (when, when))
        return folder

    def test_sum_and_longest_in_both_orders(self):
        self.run_folder("rx", "tt", 1000, 1600)
        self.run_folder("rx", "slow", 1000, 1900)
        self.run_folder("model", "fast", 2000, 2300, command=True)
        self.run_folder("model", "tt", 2000, 2840, command=True)
        times = bench_times.bench_times(self.spec)
        self.assertEqual(times["rx"], (2, 1500, 900))
        self.assertEqual(times["model"], (2, 1140, 840))

    def test_post_log_ends_the_run(self):
        folder = self.run_folder("rx", "tt", 1000, 1600)
        post = os.path.join(folder, "post.log")
        open(post, "w").close()
        os.utime(post, (1630, 1630))
        self.assertEqual(bench_times.bench_times(self.spec)["rx"], (1, 630, 630))

    def test_missing_command_file_fails(self):
        folder = self.run_folder("bb", "tt", 1000, 1060)
        os.remove(os.path.join(folder, "run.log.cmd"))
        with self.assertRaises(bench_times.TimesError):
            bench_times.bench_times(self.spec)

    def test_log_older_than_command_fails(self):
        self.run_folder("bb", "tt", 1060, 1000)
        with self.assertRaises(bench_times.TimesError):
            bench_times.bench_times(self.spec)

    def test_empty_or_missing_folder_fails(self):
        with self.assertRaises(bench_times.TimesError):
            bench_times.bench_times(self.spec)
        with self.assertRaises(bench_times.TimesError):
            bench_times.bench_times(os.path.join(self.spec, "nothing"))


if __name__ == "__main__":
    unittest.main()
