# Model bench lock runs read as never locked

The first call of the logic's lock runs from the model bench returned no lock time for every
cold start and relock, with no error. cocotb starts its own Python interpreter inside Icarus, and
that interpreter did not have the project root on its path. The test module could not import
the cosim package and no case ran. The runner reports a case that did not run in the same way as
a case that never locked.

The bench now puts the project root on PYTHONPATH before it starts the runs. A run that still
gives no lock time is left as a missing figure and counted in coldstart_unlocked_runs or
relock_unlocked_runs. The row fails and its cause can be read in the run folder
(lock/sim.log and lock/results.jsonl).

The same stop came back for runs started from a Python process whose path held the project root
as the empty current folder (`python3 -c` in the root). The cocotb runner sets the simulator's
PYTHONPATH to the calling process's sys.path and drops the one that the runner passed, and the
empty entry then names the run folder. cosim.runner.run_cases now puts the project root, as a
whole path, at the front of sys.path before it starts Icarus.
