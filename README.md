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

 ADC code[11:0], adc_valid --> kuras_ctrl (core cells, VDDD) --> rng[1:0] --> RNG1 RNG0
                               clk, rst_n                     --> current[21:0], valid, overrange
```

In the cell, Rct is the sensor's Faradaic branch beside Cdl, with Rs + Rct = 0.5 V / I at the
sensor current I. A sensor that acts as a current source is not covered, because the WE loop in
x1000 near full scale is then unstable at small Cdl; no bench runs it (datasheet, Operating
conditions).

## Results

Every figure below was printed by the `.ci/run` that was run on a clean clone of commit 86bd83d
with an empty HOME on this machine (2026-12-24), in the table that `signoff run` writes: the
leaf cells simulated from their schematics, the mirror from its merged extraction (one instance a
drawn unit, Magic's capacitances kept; see the layout page in doc/). The mismatch figures are
sigmas over 30 fixed-seed samples at each corner, all measured. "Worst" is the worst corner,
"span" the least and greatest over the corners. `signoff/pending` holds every open row with its
reason.

| row | limit | worst | where | span | status |
|---|---|---|---|---|---|
| sigma_x1_10, _30, _100 | at most 1.5 % | 0.69, 0.46, 0.30 % | slow | from 0.64, 0.43, 0.28 % | met |
| sigma_x10_10, _30, _100 | at most 1.5 % | 1.18, 0.78, 0.50 % | slow | from 1.09, 0.72, 0.47 % | met |
| sigma_x100_10, _30, _100 | at most 1.5 % | 1.10, 0.72, 0.46 % | slow | from 1.01, 0.66, 0.43 % | met |
| sigma_x1000_10, _30, _100 | at most 1.5 % | 1.17, 0.78, 0.51 % | slow | from 1.08, 0.72, 0.47 % | met |
| sys_x1 to sys_x1000, worst | at most 0.5 % | 0.0035 % | fast | from 0.0003 % | met |
| vcell_sigma | at most 3.0 mV | 1.26 mV | fast | from 1.11 mV | met |
| transfer_tt | at most 0.5 % | 0.0016 % | tt | | met |
| transfer | at most 0.5 % | 0.035 % | fast | from 0.00045 % | met |
| pm_ctrl, worst case of the bench's list | at least 50 deg | 61.2 deg | fast | to 81.0 deg | met |
| pm_we, worst case of the bench's list (x1 from 1 % of full scale) | at least 45 deg | 51.0 deg | fast | to 59.7 deg | met |
| pm_rgc, worst case of the bench's list (x1 from 1 %) | at least 45 deg | 76.2 deg | fast | to 80.0 deg | met |
| settle, x100 to x1000 at 100 uA | at most 50 us | 22.6 us | slow | from 14.2 us | met |
| settle_back, x1000 to x100 100 us after the change (own row; from a settled x1000 the return fails 50 us at every corner, datasheet) | at most 50 us | 3.7 us | slow | from 1.8 us | met |
| iq | at most 150 uA | 94.4 uA | tt | | met |
| rsel_glitch, third gate at VDD 3.6 V, VDDD 1.08 V (own row) | at most 300 mV | 4.8 mV | fast | from 3.8 mV | met |
| startup, output at the end of a power-up, every range (own row) | at most 1 % | 0.38 % | slow, x1 | from 0.00003 % | met |
| startup_ripple, GIN at the end of a power-up (own row) | at most 10 mV | 1.1 mV | slow, x10 | | met |
| mixed_word_error, macro and controller from a power-up through every range (own row) | at most 2 % | 0.14 % | slow | from 0.019 % | met |
| mixed_sequence, mixed_silent_stages (own rows) | 0, 0 | 0, 0 | | | met |
| psrr_* from VDD and VDDD, DC, 1 kHz, 100 kHz (own stretch rows) | cell 1.7, 10, 100 mV/V; output 0.17, 5, 50 %/V | cell 3.4 mV/V at 1 kHz, 71 mV/V at 100 kHz; output 0.69 and 37 %/V | slow | VDDD below 1e-20 | met |
| vcell_zero, cell error at zero current in x1 (own stretch row) | within 10 mV | 0.14 mV | slow | from 0.07 mV | met |
| recover_step (own stretch row) | at most 1000 us | 843 us | fast | from 137 us | met |
| recover_release (own stretch row) | at most 1000 us | 1189 us | fast | from 298 us | unmet at fast |
| noise_in (stretch) | at most 15 pA | 13.9 pA | fast | from 12.6 pA | met |
| sigma_10n_70c (stretch) | at most 2.5 % | 1.34 % | tt, 70 C | | met |
| mirror_sigma_x1000_10, the drawn mirror alone, per-finger extraction | at most 1.5 % | 0.90 % | slow | from 0.84 % | met |
| model_sigma, the model's worst range at 10 % | at most 1.5 % | 1.03 % | slow | from 0.95 % | met |
| model_agreement_pct (goal) | at most 25 % | 12.9 % | | | met |
| ctrl_bench, ctrl_reset (Icarus) | 0, 0 | 0, 0 | | | met |
| ctrl_setup_slow, ctrl_hold_slow, ctrl_setup_fast, ctrl_hold_fast (routed, 5 % derate) | at least 0 ns | 65.8, 0.42, 68.0, 0.18 ns | | | met |
| ctrl_route | 0 | 0 | | | met |

The same run signed off the drawn mirror (`signoff run signoff/mirror.toml`: DRC, LVS, extraction,
its sigma and its planted layout fault, SIGNOFF PASS) and caught the macro's three planted faults
(the WE amplifier's x1 and x10 selects swapped, through pm_we; the x1000 fingers drawn 2 um long,
through the model's sigma; the controller's x1 blanking count taken from x10, through its Icarus
testbench); the macro's run ends SIGNOFF PASS, with the missed stretch row printed as a note and
standing in `signoff/pending` with the other open items. The model also prints its sigma for
every range and level as stretch rows beside the Monte Carlo (all within 0.87 to 1.01 times it,
table on the Mirror error model page). The datasheet (doc/datasheet.rst) gives the figures per
corner with their source, and the pages on the model, the noise, the controller and its flow
describe those parts.

The x1 loop was reworked for noise and for margin from 10 nA: the x1 first stage of the WE
amplifier runs 480 nA in each 640 um2 input device, its PI resistor is split with a lag
capacitor, C0 is 97 pF in three units, and 20 pF sit on WE; the control amplifier has a
2,000 um2 input pair at 3 uA a side. Noise at 100 nA in x1 fell from 37.1 to 13.1 pA at tt
(Noise page), the supply rejection from VDD now meets our own rows, and the loop records, the
power-up record and the blanking counts were made again on the reworked circuit (`make
loop-grid`, `make settle-all`, `make startup-record`, `make blanking`). The whole loop grid at
every corner is in doc/records/loop_grid.txt, every case measured. The power-up bench runs every
range at every corner (2 ms in x1, 3 ms in x10, 1 ms in x100, 0.5 ms in x1000); x1 comes within
1 % of its operating point after at most 0.70 ms with Cdl 100 pF and 1.25 ms with 1 nF (power-up
record). The recover release misses at fast because the cell is left high after the over-range
and only the sensor current brings it back, since the mirror only sinks. At the seven corner
crossings of the Corner crossings page (`make crossings`, outside CI) the earlier circuit held
every row that was run; they were not run again on the reworked amplifiers. The error budget
that sets the mirror sizes is on the Mirror error budget page in doc/ (model figures from
`python3 -m kuras.budget`), and the offset budget of both amplifiers on the Offset budget page.

## CI time

The CI run above took 1073 s of wall time on this 8-core machine, and its processes used 112
minutes of CPU in all (110.4 min user, 1.7 min system, from GNU time), so a 2-core machine needs
at least about 56 minutes. The specification aims at 30 minutes on 8 cores. The project aims at
about 100 CPU-minutes on a machine where commit ff84ddc takes 145, so that a 2-core machine ends
within the 120 minutes after which a run does not land even where a run takes twice as long;
ff84ddc took 135 CPU-minutes in the CI run recorded for it on a machine of this kind, which puts
the aim near 93 CPU-minutes here, so this run is about 20 % over it. That aim is not met yet. Most of the time goes into the startup bench (12 power-up runs), the 90 per-finger
mismatch samples of the drawn mirror, the mixed-signal bench (6.2 ms of simulated time a corner),
the 90 mismatch samples of the macro, the loop cases with the fault rerun of pm_we, and the
model with its fault. The DC, loop and transient decks run on the KLU solver, which gave the same
figures in less time (the mirror's samples in half the time); the noise bench and the model's
.noise decks keep the default solver, which KLU breaks. Every bench starts Newton from the
nodesets of `make nodesets`.

## Use

| command | what it does |
|---|---|
| `make` | netlists the leaf cells and runs the transfer bench at typical, then prints its table |
| `make test` | runs the Python tests, the error budget, `make nodesets` and `signoff run` on every configuration in `signoff/` |
| `make layout` | draws the mirror core (KLayout), extracts it (Magic, through `signoff extract`) and merges its fingers into `build/merged/` |
| `make nodesets` | a cold operating point of each range at each corner, written as the benches' nodesets (`kuras/nodesets.py`) |
| `make picture` | the layout picture `doc/mirror_array.png` |
| `make crossings` | the corner crossings of the Corner crossings page, outside CI |
| `make loop-grid` | the whole loop-gain grid at every corner, outside CI, with its record in `doc/records/loop_grid.txt` |
| `make budget-records` | 100 mismatch samples of the mirror alone at tt, recorded in `doc/records/` |
| `make offset-ctrl` | 30 offset samples of the control amplifier at each corner |
| `make settle-all` | the six neighbouring range changes at every corner, outside CI, recorded in `doc/records/settle_all.csv` |
| `make startup-record` | power-up of x1 and x1000 at every corner with Cdl 100 pF and 1 nF, outside CI, recorded in `doc/records/startup.csv` |
| `make noise-record` | the noise bench at every corner, outside CI, with each device's contribution grouped by block in `doc/records/noise_contrib.csv` |
| `make area` | the area table of the datasheet from the netlists and the mirror's layout, in `doc/records/area.csv` |
| `make blanking` | the controller's blanking counts from those two records (`kuras/blanking.py`) |
| `make ctrl-sim` | the controller's Icarus testbench |
| `make ctrl-flow`, `make ctrl-picture` | the controller through the stock OpenROAD flow, and its picture `doc/ctrl_layout.png` |
| `make model-records` | the model's records and plots, outside CI |
| `make plots` | the datasheet's plots from fresh loop and settle runs, the model's records and the last `make test` |

CI runs `.ci/run`, which installs GNU time, Icarus and the Python packages where missing, checks
the other tools and the stock flow, runs `make test` and prints `signoff/pending`.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything failing stands in `signoff/pending` |
| ngspice 45 | every bench |
| xschem | netlists of the leaf cells |
| KLayout | the drawing script of the mirror core and its picture |
| Magic and Netgen | extraction and LVS of the mirror, run by `signoff` |
| IHP SG13G2 PDK | devices and models, under `$PDK_ROOT/ihp-sg13g2` |
| Python 3 with numpy, scipy, matplotlib and pytest | the error budget, the model, the bench figures, the plots and their tests |
| Icarus Verilog | the controller's testbench, and its RTL inside ngspice (d_cosim) in the mixed-signal bench |
| Yosys (with its built-in slang reader), OpenROAD and OpenSTA, and the stock flow scripts in `$FLOW_HOME` | the controller from RTL to a routed block, and its slack at the slow and fast corners |

## Layout of the repository

| path | contents |
|---|---|
| `xschem/` | leaf cells: `bias`, `ota_ctrl`, `ota_we`, `ota_rgc`, `range_sel`, `mirror_array` |
| `spice/kuras_pstat.sp` | the macro, hand-written above the leaves |
| `benches/` | ngspice testbenches with the Randles fixture |
| `layout/` | the mirror core's drawing script, with its common-centroid tables, and its picture script |
| `kuras/` | the error budget (`budget.py`), the model (`model.py`), the bench figures (`figures.py`), the finger merge of the extraction (`merge.py`), the noise contributions (`noise.py`), the area table (`area.py`), the nodesets (`nodesets.py`), the blanking counts (`blanking.py`), the flow's figures (`flow.py`) and the plots (`plots.py`) |
| `rtl/` | the autoranging controller and its generated blanking counts |
| `tb/` | the controller's Icarus testbench and the mixed-signal bench's wrapper |
| `flow/` | the controller's settings for the stock flow, its one script and its picture script |
| `records/` | the configuration of the range-change bench outside CI |
| `tests/` | Python tests, their cases (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `signoff/` | sign-off configuration, the copy of the locked limits and the pending list |
| `doc/` | datasheet, error budget, model, noise, offset budget, layout, controller, flow, design review, design failures, corner crossings, plots and records of runs outside CI |
