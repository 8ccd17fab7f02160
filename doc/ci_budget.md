# CI budget

CI must end within 60 minutes on a 2-core machine, and the target is 45. The table below holds the measured time of each part of one CI run, and it grows with every bench that an issue adds.

## Measured

Each part was timed with `/usr/bin/time` in a clean clone of main, after one full `.ci/run` had passed there (`make test` took 35 s in that run). The machine had 8 cores. CPU is user plus system time.

| Part | Command | Wall [s] | CPU [s] |
|---|---|---|---|
| Python environment | `make env` (pip into a new `.venv`) | 27.0 | 26.1 |
| views | `make views` (3 cells) | 0.5 | 1.2 |
| pytest | `.venv/bin/python -m pytest -q` | 1.6 | 2.4 |
| primitives sign-off | `signoff run signoff/primitives.toml` (DRC, LVS, extraction, LEF, rebuilt views, one planted fault) | 5.8 | 8.2 |
| whole run | `bash .ci/run` | 36.6 | 40.5 |

Inside the primitives sign-off, DRC of the three cells took 4 s, LVS and extraction 1 s each, and the planted fault `guard_ring_deleted` 2 s, as `signoff` reports them.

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
