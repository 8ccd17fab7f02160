# Sizer

The sizer picks the channel length L and the inversion level if of a transistor from the Advanced Compact MOSFET (ACM) model, in the form used by "MOSVIEW, a CAD tool for transistor-level analog design based on the Advanced Compact MOSFET (ACM) model". It lives in `sawkit/acm.py`. The model parameters (Lmin, C'ox, n, mu0, VE, phit and the optional saturation velocity vsat) form a frozen dataclass whose fields carry pint units. A field that is missing, has no unit, has the wrong dimension or is not positive raises `ValueError` naming the field, the value and the rule. Past that boundary every relation works on plain SI numpy arrays, so a whole (L, if) grid is evaluated in one call.

## ACM relations

In saturation the sizer uses the relations below, with zeta = mu phit / (vsat L). Without vsat the factor 1 + zeta sqrt(1 + if) is taken as 1.

| Quantity | Relation |
|---|---|
| specific current per square ISH | mu n C'ox phit^2 / 2 |
| specific current IS | ISH W / L |
| inversion level if | ID / IS |
| gm/ID | 2 / (n phit (1 + sqrt(1 + if))) / (1 + zeta sqrt(1 + if)) |
| fT | mu phit / (2 pi L^2) * 2 (sqrt(1 + if) - 1) / (1 + zeta sqrt(1 + if)) |
| VDSsat | phit (sqrt(1 + if) + 3) |
| intrinsic gain | (gm/ID) VE L |
| required gm | 2 pi GB CL |

Because fT is gm over 2 pi Cgs, it carries the same velocity-saturation factor as gm/ID. One transistor is sized from gm, L and if in this order: ID = gm / (gm/ID), IS = ID / if, W = L IS / ISH, then WL, fT, VDSsat and the intrinsic gain. A negative if or an L under Lmin raises `ValueError`.

The design space is the set of (L, if) points where the intrinsic gain is at least AVO, fT lies between fTmin and fTmax, and fT >= 4 GB. `constant_ft` returns if and gain against L for a given fT, and `constant_inversion` returns gain against L for a given if. With velocity saturation fT tends to a finite limit as if grows, so a constant-fT curve has no point at lengths where that limit is below the requested fT (NaN is returned there).

## Reproduction of the paper

The parameters and specifications are those of the design example in section IV.C of the paper, and the markers are those of its Table I. Both are read from `tests/fixtures/mosview_example.toml` and `tests/fixtures/mosview_table1.toml`, which `make fixtures` extracts from the reference copy. Each marker is sized at its own L and if and at the gm computed from GB and CL, which the command prints last (gm_uS=157.08).

The table below is the output of `make paper` (`python -m sawkit.paper`). Columns after the error give the computed value and the Table I value as computed/paper.

| Marker | L (um) | if | gm/ID paper (1/V) | gm/ID (1/V) | Error (%) | W (um) | WL (um2) | fT (MHz) | VDSsat (mV) | ID (uA) | AVO |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 2.85 | 10.7 | 13.9 | 13.76 | 1.0 | 72.5/72 | 206.7/205.2 | 121/120 | 166/165 | 11.41/11.3 | 196/197 |
| 2 | 1.15 | 2.75 | 20.8 | 20.59 | 1.0 | 76.1/76 | 87.5/87.4 | 286/280 | 128/130 | 7.63/7.53 | 118/121 |
| 3 | 1.25 | 14 | 12.4 | 12.19 | 1.7 | 27.4/27 | 34.3/33.7 | 729/730 | 178/180 | 12.89/12.7 | 76/77 |
| 4 | 8.25 | 430 | 2.74 | 2.75 | 0.3 | 26.1/26 | 215.7/214.5 | 116/115 | 615/620 | 57.13/57.3 | 113/113 |
| 5 | 2.5 | 550 | 2.25 | 2.25 | 0.0 | 7.6/7.5 | 18.9/18.7 | 1322/1330 | 686/690 | 69.80/69.7 | 28/28 |

The gm/ID of every marker is gated at 2% in `tests/test_acm.py`, and all five pass. The other columns are printed for comparison and are not gated. The command exits non-zero when a fixture is missing or garbled.

### Velocity saturation

The paper's summary (section V) lists velocity saturation as a modification of the transconductance, but no saturation velocity is printed. The sizer assumes vsat = 1e5 m/s, which is a project assumption and not a value from the paper. With the long-channel expression alone (`python -m sawkit.paper --long-channel`) the gm/ID column becomes the following.

| Marker | gm/ID paper (1/V) | gm/ID long channel (1/V) | Error (%) |
|---|---|---|---|
| 1 | 13.9 | 13.97 | 0.5 |
| 2 | 20.8 | 21.04 | 1.1 |
| 3 | 12.4 | 12.68 | 2.2 |
| 4 | 2.74 | 2.84 | 3.6 |
| 5 | 2.25 | 2.52 | 12.2 |

Markers 4 and 5, in strong inversion, miss by 3.6% and 12.2%, and marker 3 misses the 2% gate by a small margin. The velocity-saturation factor brings all five within 2%. It also brings the fT of markers 4 and 5 to 116 and 1322 MHz against the paper's 115 and 1330 MHz, where the long-channel fT is 120 and 1482 MHz.

## Design space

![Design space of the paper's example](design_space.png)

The figure was made by `make design-space` (`python -m sawkit.design_space doc/design_space.png`). It shows the intrinsic gain against L on log axes for the paper's example, with the constant-fT curves for fTmin, fTmax and a few other frequencies, the constant-if curves (dashed), the AVO line, the shaded design space and the Table I markers drawn at their printed L and AVO. In this example 4 GB equals fTmin, so one curve stands for both. The fTmax curve lies below AVO over the whole plotted range, so the upper fT bound does not shape the space. Markers 1, 2 and 4 fall inside and markers 3 and 5 fall outside, as the paper states.

## Benchmark

`make bench-sizer` (`python -m sawkit.bench_sizer`) evaluates the design space on a grid of 10^6 (L, if) points, once with numpy and once in a scalar Python loop using the `math` module, and checks that both give the same mask. One run printed the following.

| Points | Inside | Mismatches | numpy (s) | Loop (s) | Ratio |
|---|---|---|---|---|---|
| 1000000 | 104376 | 0 | 0.0558 | 0.703 | 13 |

The times depend on the host and vary from run to run. The benchmark is not a timed test.

## Square-law case

The square-law equations in `sawkit/squarelaw.py` are compared with the sizing example of "CMOS Analog Design Basics: an example of transistor sizing when using the first time new techno (e.g. 1um)". TOX, UO, VTO and LD are parsed from the N_1u Level 3 card of that post, and the bias current, gate bias, supply, load and W/L values are read from `tests/fixtures/square_law_case.toml`. The hand equations give W/L = 14.548, a mu Cox of 1.1222e-4 A/V2 and a VDSsat of 0.700 V. These place the load at 10.75 kOhm, against the 10.78 kOhm used in the post and in the simulation.

The card is simulated in ngspice at VGS = 1.5 V, with the drain tied to VDD = 5 V through the load. The drawn length is 1 um, and the card's LD reduces the effective length to 0.8 um. Note that ngspice uses the card's KP in place of UO times Cox when KP is given. The results below were printed by `make square-law`, which keeps its deck and log in `build/squarelaw/N_1u/`. The gap to the hand value is printed and not gated.

| W/L (drawn) | ID sim (uA) | VDS sim (V) | ID hand (uA) | VDS hand (V) | Gap to hand (%) | ID of the post, LTspice (uA) |
|---|---|---|---|---|---|---|
| 15 | 362.3 | 1.095 | 400 | 0.688 | -9.4 | 354 |
| 17 | 401.5 | 0.672 | 400 | 0.688 | +0.4 | 398 |

## Fit to SKY130

The ACM parameters are not fitted to the SKY130 thick-oxide devices yet.
