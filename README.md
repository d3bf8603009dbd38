# KURAS

KURAS is a current-mirror potentiostat macro for a point-of-care amperometric sensor ASIC on IHP
SG13G2, built from the kit's sg13_hv devices for a 3.0 to 3.6 V supply and 0 to 70 C. It holds
the cell potential V(RE) - V(WE) at 0.5 V and passes the sensor current, 10 nA to 1 mA flowing
from CE through the cell into WE, to the chip's ADC scaled into 0 to 1 uA. Four ranges (x1, x10,
x100, x1000) divide the current by a programmable NMOS mirror whose devices follow
ratio-dependent sizing, so the high-ratio ranges use smaller devices than linear scaling would.

```
 VRE_SET --(+) ota_ctrl ------------------------------> CE --+   cell
      RE --(-)                                               |   CE -Rce- RE -Rs-+-Rct-+- WE
                                                             |                   +-Cdl-+
 VWE_SET --(-) ota_we --GIN--> range_sel --> G0 G1 G2 G3     |
      WE --(+)    ^ SEL0..3       ^ RNG0 RNG1 (VDDD levels, Gray code)
      |           +---------------+
      +-- input drains (mirror_array), gates G0..G3 shared with the output devices
      |                       X -- NMOS cascode (gate VCAS) -- IOUT --> ADC node, 2.6 V
      +--(+) ota_rgc --> VCAS
      X --(-)
 IBIAS --> bias --> IB_CTRL IB_WE IB_RGC
```

## Results

Every figure below is from the schematic (no block is drawn yet) and was printed by the whole
`signoff run` that `.ci/run` made on a clean clone of commit 9704b14 on 2026-12-22. The
mismatch figures are sigmas over 30 fixed-seed samples. Where a row lost a sample or a case,
signoff reports it as not measured, so the sigmas (sample standard deviation of the 29 or 30
samples that have a figure) and the worst measured loop cases were read from the figures that
the same run printed for each sample and case. A corner marked "no op" gave no figure
because the cold operating point of the macro does not converge there (see Design failures in
doc/). `signoff/pending` holds every open row with its reason.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| transfer_tt, worst error over all ranges at 10, 30, 100 % | at most 0.5 % | 0.0011 % | | | met |
| transfer | at most 0.5 % | 0.0011 % | 0.00045 % | no op | open |
| sigma_x1_10, _30, _100 | at most 1.5 % | 0.67, 0.45, 0.30 % | 0.68, 0.45, 0.30 % | no op | open |
| sigma_x10_10, _30, _100 | at most 1.5 % | 0.93, 0.62, 0.41 % | 0.94, 0.62, 0.41 % | no op | open |
| sigma_x100_10, _30, _100 | at most 1.5 % | 0.90, 0.63, 0.45 % | 0.91, 0.63, 0.45 % | no op | open |
| sigma_x1000_10, _30, _100 | at most 1.5 % | 1.18, 0.79, 0.53 % | 1.19, 0.80, 0.53 % | no op | open |
| sys_x1 to sys_x1000, worst | at most 0.5 % | 0.00028 % | 0.00014 % | no op | open |
| vcell_sigma | at most 3.0 mV | 4.6 mV | 4.5 mV | no op | unmet |
| pm_ctrl, worst measured case | at least 50 deg | 106 deg | 111 deg | no op | open |
| pm_we, worst measured case | at least 45 deg | 49 deg | 62 deg | no op | open |
| pm_rgc, worst measured case | at least 45 deg | 85.0 deg | 85.3 deg | no op | open |
| settle, x100 to x1000 at 100 uA | at most 50 us | 18.7 us | 16.8 us | 22.8 us | met |
| settle_back, x1000 to x100 (own row) | at most 50 us | 26.6 us | 25.4 us | 13.4 us | met |
| iq | at most 150 uA | 86.9 uA | | | met, see below |
| rsel_glitch, third gate at VDD 3.6 V, VDDD 1.08 V (own row) | at most 300 mV | 0.006 mV | 0.006 mV | 0.008 mV | met |
| recover_step, recover_release (own stretch rows) | at most 1000 us | stops at 5.8 ms | 1948 us, 2870 us | stops at 6.6 ms | unmet |
| noise_in (stretch) | at most 15 pA | 63.8 pA | 60.3 pA | no op | unmet |
| sigma_10n_70c (stretch) | at most 2.5 % | no op at 70 C | | | open |
| model_sigma, model_agreement_pct | at most 1.5 %, 25 % | | | | model not built |
| ctrl_bench, ctrl_reset, ctrl_setup and ctrl_hold (slow, fast), ctrl_route | | | | | controller not built |

The loop rows are open at tt and slow because the cases at 10 % of x10 and x100 full scale have
no cold operating point, so those cases are reported and not measured. The mismatch rows at tt
miss one sample of 30 (sample 17) for the same reason. The iq bench starts from an operating point that ngspice found only by its transient
fallback (no sensor current), so its figure may come from a node that has not settled. The
settle bench also prints the peak cell-potential error during the change, 164 mV at tt, 177 mV
at slow and 255 mV at fast. The recover bench shows that the gate clamp does not yet stop the
wind-up in x1 (R4 of the design review). At zero current the clamp's floor still sinks 3 to 8 nA,
so the cell potential drifts 61 mV (slow) to 78 mV (tt) above its setting, and after the step to
100 nA the gate stays on the floor for about 1.7 ms. At tt and fast the run stops 0.3 ms and
1.1 ms after the release of the 3 uA over-range, with a timestep too small at IBIAS. The sigma rows must also hold on the
extracted mirror, which is not drawn yet. The error budget that sets the mirror sizes is on the
Mirror error budget page in doc/ (model figures from `python3 -m kuras.budget`).

## CI time

The CI run above took 2827 s of wall time on this 8-core machine, and its processes used 348
minutes of CPU in all (346.6 min user, 1.6 min system, from `times`). On a 2-core machine the
same run would therefore take at least 174 minutes. A second run on commit 10e08d5, which
changed only this file, took 2749 s and 331 CPU-minutes. This is far beyond the 30 minutes that the
specification aims at. Most of it goes into failed cold operating points, at the fast corner and
in the loop grids, each of which costs minutes before ngspice gives up.

## Use

| command | what it does |
|---|---|
| `make` | netlists the leaf cells and runs the transfer bench at typical, then prints its table |
| `make test` | runs the Python tests, the error budget and `signoff run` on every configuration in `signoff/` |

CI runs `.ci/run`, which installs the Python packages, runs `make test` and prints `signoff/pending`.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything failing stands in `signoff/pending` |
| ngspice 45 | every bench |
| xschem | netlists of the leaf cells |
| IHP SG13G2 PDK | devices and models, under `$PDK_ROOT/ihp-sg13g2` |
| Python 3 with numpy, scipy, matplotlib and pytest | the error budget, the bench figures and their tests |

## Layout of the repository

| path | contents |
|---|---|
| `xschem/` | leaf cells: `bias`, `ota_ctrl`, `ota_we`, `ota_rgc`, `range_sel`, `mirror_array` |
| `spice/kuras_pstat.sp` | the macro, hand-written above the leaves |
| `benches/` | ngspice testbenches with the Randles fixture |
| `kuras/` | the error budget (`budget.py`) and the bench figures (`figures.py`) |
| `signoff/` | sign-off configuration, the copy of the locked limits and the pending list |
| `doc/` | error budget, design review, design failures and the controller's rules |
