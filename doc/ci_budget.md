# CI budget

CI must end within 60 minutes on a 2-core machine, and the target is 45. The table below holds the measured time of each part of one CI run, and it grows with every bench that an issue adds.

## Measured

The parts were timed one by one with `/usr/bin/time` in a clean clone of main, after one full `.ci/run` had passed there with 117 tests. The whole run is the last `.ci/run` on a clean clone, with 127 tests, where `make test` took 57 s. The machine had 8 cores. CPU is user plus system time.

| Part | Command | Wall [s] | CPU [s] |
|---|---|---|---|
| Python environment | `make env` (pip into a new `.venv`) | 34.8 | 33.1 |
| views | `make views` (3 cells) | 1.5 | 2.9 |
| fit again, for the rebuilt check | `make built` less `make views` (12 ngspice runs, 4 at a time) | 29.3 | 82.2 |
| pytest | `.venv/bin/python -m pytest -q` (117 tests, one `signoff sim` run among them) | 6.0 | 8.3 |
| primitives sign-off | `signoff run signoff/primitives.toml` (DRC, LVS, extraction, LEF, rebuilt views and fit, the `gmid` bench at 3 corners, one planted fault) | 8.0 | 19.6 |
| whole run | `bash .ci/run` | 58.7 | 109.9 |

Inside the primitives sign-off, DRC of the three cells took 5 s, LVS and extraction 1 s each, the `gmid` bench 5 s for its three corners and the planted fault `guard_ring_deleted` 5 s, as `signoff` reports them. On a 2-core machine the fit's four workers share two cores, so its wall time is about half its CPU time.

## Planned

These parts are not built yet. The estimates are those of the plan and will be replaced by measured figures as each bench lands.

| Work in one CI run | Runs | Estimated CPU |
|---|---|---|
| OTA rows over 27 points (`loop`, `step`) and stretch rows | 60 | 7 min |
| biquad `step` and `supply` at 6 corners | 12 | 6 min |
| biquad `mc`, 40 samples | 40 | 15 min |
| biquad stretch rows and model | 4 | 12 min |
| planted faults | 33 | 6 min |
| DRC, LVS and extraction of every cell | | 5 min |
