#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_worker_count.py    make's worker count, from nproc and from JOBS
# ----------------------------------------------------------------------------
import os
import pathlib
import subprocess
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]


# The environment without make's own settings, which a make that runs the
# tests passes down (MAKEFLAGS holds JOBS=N when make test JOBS=N runs them)
def clean_environment(**settings):
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "JOBS")}
    environment.update(settings)
    return environment


# The commands make would run for target, every prerequisite out of date
def dry_run(target, *arguments, environment=None, prefix=()):
    result = subprocess.run([*prefix, "make", "-n", "-B", "-C", str(ROOT), target, *arguments],
                            capture_output=True, text=True,
                            env=environment if environment is not None else clean_environment())
    if result.returncode != 0:
        raise AssertionError("make -n " + target + " failed:\n" + result.stderr)
    return result.stdout


def cores(prefix=()):
    return int(subprocess.run([*prefix, "nproc"], capture_output=True, text=True, check=True).stdout)


class WorkerCount(unittest.TestCase):

    def test_pool_takes_one_worker_a_core(self):
        self.assertIn(f"characterise --jobs {cores()}", dry_run("build/cells/done"))

    def test_unit_tests_take_one_slot_a_core(self):
        self.assertIn(f"ctest -j {cores()} ", dry_run("test"))

    def test_grids_take_one_worker_a_core(self):
        self.assertIn(f"--jobs {cores()} ", dry_run("grids"))

    # pinned to one core, nproc and so the pool count one
    def test_pinned_run_counts_its_own_cores(self):
        pinned = ("taskset", "-c", "0")
        self.assertEqual(cores(pinned), 1)
        self.assertIn("characterise --jobs 1", dry_run("build/cells/done", prefix=pinned))
        self.assertIn("ctest -j 1 ", dry_run("test", prefix=pinned))

    def test_jobs_on_the_command_line_overrides_nproc(self):
        jobs = cores() + 3
        self.assertIn(f"characterise --jobs {jobs}", dry_run("build/cells/done", f"JOBS={jobs}"))
        self.assertIn(f"ctest -j {jobs} ", dry_run("test", f"JOBS={jobs}"))

    def test_jobs_in_the_environment_overrides_nproc(self):
        jobs = cores() + 5
        environment = clean_environment(JOBS=str(jobs))
        self.assertIn(f"characterise --jobs {jobs}", dry_run("build/cells/done", environment=environment))
        self.assertIn(f"ctest -j {jobs} ", dry_run("test", environment=environment))


if __name__ == "__main__":
    unittest.main()
