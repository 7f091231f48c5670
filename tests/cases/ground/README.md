# Ground-lead cases (py/ground.py, tests/test_ground.py)

Synthetic inputs with round numbers; none comes from a simulation.

- make_runs.py: writes (into the test's temporary folder) the run folders that `make ground`
  leaves: command, status, and per corner spec/BENCH/CORNER[_lead_...]/run.log in ngspice's
  print format (meas lines with their "at=" column, echo lines) with an empty post.log. Its
  arguments set each corner's isolation and return loss, the lead, the exit status, corners
  left out or unfinished (no post.log), a rewritten run.log (garbled cases) and a lead in the
  command other than the one the run printed.
- norow.toml: a configuration with the five corners and the rl_rf row alone (no iso_lo_rf).
