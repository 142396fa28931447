# Biltrac

Biltrac is a monitor-photodiode current-sense channel for the burst-mode laser transmitter of an
access-network chip, on IHP SG13G2 with sg13_hv devices, 3.0 to 3.6 V and -40 to 95 C. A class-A
second-generation current conveyor (CCII+) with adaptive offset cancellation holds the photodiode
anode X at VY and conveys its current IX (2 to 100 uA) to a Z mirror. The mirror copies it into a
10 kOhm rppd, and a two-stage Miller buffer hands OUT = IX x 10 kOhm to a 2 pF ADC sampling
capacitor. From enable, OUT settles within 1 % in at most 2.5 us, so the laser's power-control loop
can sample every burst. With RANGE high a low range reads 0.4 to 20 uA into the same 1.0 V, a
transresistance of 50 kOhm.

```
  EN --> biltrac_bias: beta multiplier, start-up, ENB, RDY --5 uA copies--> every block
  Y --10k--> biltrac_ccii --ZO/ZI--> biltrac_zmirror --S--> biltrac_buffer --> OUT --|| 2 pF
  X <-- photodiode, 2 to 100 uA, 5 pF        rppd 10 kOhm at S       OUT = IX x 10 kOhm
  RANGE --> biltrac_zmirror: 40 kOhm more below RS, OUT = IX x 50 kOhm for 0.4 to 20 uA
```

The conveyor keeps the plan's loop: a PMOS pair, an NMOS mirror, M5 with Cc and Rz across it,
and the degenerated M6 driving equal NMOS copies into X and ZO. M14 and M15 copy the mirror
current back to M5 through M11, so the pair's drains balance whatever IX and VY. This core,
biltrac_ccii, is drawn (`layout/ccii_core.py`) and every bench simulates its extracted netlist.
Its wake-up aids sit beside it in the schematic cell biltrac_wake. While disabled a clamp with
its gate on Y holds X at most a VSG above Y. When enabled a guard clamp holds X about 0.1 V above
Y, its threshold set by PMOS devices alone, while A1, D4 and Cc's plate are joined, B is held
at a replica of the second stage fed with a copy of the clamp's current, and ZO carries that
copy. The conveyor is released once the reference, the pair, the guard level and the cascode
bias are up; the loop then takes X off the guard by itself, and the clamp's current falling
under 1.5 uA marks the handover. The design and its failures are described in
`doc/design_notes.rst`, the review in `doc/design_review.rst`.

## Results

Not signed off. The figures below are from the `.ci/run` on a clean clone of commit 9ca0726
with an empty HOME, which took 28 min 59 s on eight cores (`signoff run` on both
configurations, five corners). Every channel figure is from the whole channel with the
conveyor core extracted from its layout and the other cells as schematics, which signoff
reports as "met on the schematic"; the model rows are from the real-number model against that
channel. The verdicts were SIGNOFF OPEN for `signoff/biltrac.toml`, where all that failed is
the two low-range rows on the pending list, and SIGNOFF PASS for `signoff/ccii.toml`. Every
planted fault was caught. The lock check had nothing to compare in the clone and was not
applicable there. The datasheet (`doc/datasheet.rst`) lists every row with its minimum,
typical and maximum from the same run.

| Row | Limit | Worst seen | Where |
|---|---|---|---|
| wakeup | at most 2.5 us | 2.10 us | ss_cold, IX 2 uA, VY 0.8 V |
| offset_sys | at most 0.5 mV | 0.021 mV | ss_cold, IX 100 uA, VY 0.8 V |
| offset_sigma | at most 2.5 mV | 1.16 mV | tt, 50 samples |
| offset_sigma_stretch | at most 1 mV (stretch) | 1.16 mV, missed | tt, 50 samples; 1.33 mV from 300 samples at each of three points (`make mismatch` on commit 4ad33a5, `runs/mismatch.md`) |
| gain_error | at most 1 % | 0.43 % | sf_cold_low, IX 2 uA, VY 2.0 V |
| rx | at most 10 Ohm | 0.39 Ohm | ss_cold, IX 100 uA, VY 0.8 V (also meets the 1 Ohm stretch) |
| pm_loop | at least 55 deg | 60.5 deg | ff_hot, IX 2 uA, VY 2.0 V |
| pm_buffer | at least 60 deg | 69.2 deg | ff_hot, IX 100 uA |
| idd_on | at most 1.0 mA | 0.635 mA | tt, IX 100 uA |
| idd_off | at most 2 uA | 0.0136 uA | ff_hot, 95 C, IX 100 uA |
| startup | 1 | 1 at every point | 1 us and 1 ms ramps at five corners; that run had 100 MOhm at every node, which seeds the reference; with 1 TOhm, since, both ranges start at every point and OUT ends within 0.0006 % of its static value (`signoff sim`, design notes 'Start-up shown without shunts') |
| transfer_tt | at most 3 % | 0.04 % | tt |
| transfer_lin | at most 3 % | 0.16 % | sf_cold_low |
| model_agreement | at most 20 % | 12.1 % | sf_cold_low, IX 100 uA, VY 0.8 V |
| wakeup_model | at most 2.5 us | 2.13 us | ss_cold, IX 2 uA, VY 0.8 V |
| drain_balance, cancel_match | at most 20 mV | 5.12 mV, 1.51 mV | ss_cold and ff_hot, IX 100 uA |
| x_rest | at most 1000 mV | 895 mV | ss_cold, -40 C, IX 100 uA |
| overrange | at most 0.5 mV | 0.054 mV | ss_cold, IX 120 uA, VY 0.8 V |
| ready_time | at most 0.5 us | 0.30 us | fs_hot_low |
| core_offset, core_drain_balance (core alone) | at most 0.5 mV, 20 mV | 0.023 mV, 5.39 mV | ss_cold, IX 100 uA, VY 0.8 V (`signoff/ccii.toml`, drc, lvs and pex pass) |
| transfer_low_tt | at most 3 % | 0.73 % | tt, low range |
| transfer_low_lin | at most 3 % | 1.06 % | sf_cold_low, low range |
| gain_error_low | at most 1 % | 1.91 %, missed | sf_cold_low, IX 0.4 uA, VY 2.0 V |
| wakeup_low | at most 2.5 us | 2.61 us, missed | ss_cold, IX 0.4 uA, VY 2.0 V |
| model_agreement_low | at most 20 % | 9.6 % | tt, IX 0.4 uA, VY 0.8 V |
| idd_on_low | at most 1.0 mA | 0.523 mA | ff_hot, IX 20 uA |

The drawn core's area is 35307 um2 (`signoff/ccii.toml`, from the layout), and the whole
channel about 67000 um2, the other cells by estimate (datasheet). The two low-range rows are
missed at IX = 0.4 uA: the conveyor's IZ/IX error is a nearly fixed 6 to 9 nA, and the
wake-up waits for X's tail after release. Each has three or more recorded attempts in the
design notes, and both stand on the pending list. `make crossings` ran every bench but the
model at the ten crossings of the ranges that the five corners leave out on commit 4ad33a5
(`runs/crossings.md`); both wake-up rows are missed at fs, -40 C, 3.6 V there and the low
range's wake-up also at two hot crossings (pending list). Where ngspice stopped there,
signoff gives no figure; those runs were repeated by hand, as the design notes record.

What is not built or not met stands in `signoff/pending`, which `make test` prints. Only SIGNOFF
PASS is signed off, and this is not.

## Use

```
mkdir -p ~/.xschem && python3 -m pip install pytest numpy
make test
```

The first line sets up what the tests need beside the tools below. `make test` netlists the
schematics, draws the core, builds the model and replays 10,000 bursts through it, runs the
measurement tests and `signoff run` on every configuration in `signoff/`, and prints
`signoff/pending`. `make` netlists the schematics, draws and extracts the core, and prints the
wake-up at tt from `signoff sim` (the wakeup bench on the channel with the extracted core, not a
sign-off); it fails when any of those runs prints no settling time. `make layout` writes
`build/gds/biltrac_ccii.gds`, and `make layout-plot` redraws `doc/ccii_core.png`. `make model`
builds the model under Verilator and runs the burst testbench; `make model-params` makes the
model bench's block runs at tt again and rewrites the burst testbench's table
`model/tt.params`, and from it the two bad tables of the model's tests (`tests/cases/`).
`make datasheet` regenerates the datasheet's tables and plots from the
last `signoff run` of both configurations, and `make plots` redraws
`doc/wakeup_ss_cold.png`; both need matplotlib. `make mismatch` (300 samples at three points)
and `make crossings` (the crossings of the ranges that the sign-off corners leave out) run
outside CI and write their tables under `runs/`. `bash .ci/run` does all that CI does from a
clean clone: `make`, then `make test`.

Tools:

- signoff, the project's sign-off command (`signoff help`). Its last line is the verdict, and only
  SIGNOFF PASS is signed off.
- ngspice 45, with the kit's OSDI models.
- xschem 3.4, run with the kit's xschemrc.
- Verilator 5, for the real-number model.
- KLayout 0.30 with the kit's PCells, and Magic and Netgen, which signoff runs for LVS and
  extraction.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- GNU make, patch, and Python 3 with NumPy and pytest.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | one supply |
| EN | input | 0 or VDD | high enables; a core-voltage source needs a level shifter outside the IP |
| Y | input | 0.8 to 2.0 V | the voltage that X follows, fed through 10 kOhm |
| X | input/output | VY | photodiode anode, 2 to 100 uA into X, 5 pF |
| OUT | output | 0.02 to 1.0 V | IX x 10 kOhm into 2 pF, or IX x 50 kOhm with RANGE high |
| RANGE | input | below 0.3 VDD or above 0.6 VDD | high selects the low range (0.4 to 20 uA); read while RDY is low and held until EN falls; an open pin reads as the first range |

`biltrac_open` in `spice/biltrac.spice` brings out the joints X/XS, ZO/ZI and OUT/FB as two pins each,
for the benches that break a loop or measure IZ; `biltrac` joins them.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | the drawn schematics and symbols of the five leaf cells, with the reason for each size beside its device |
| `spice/` | the hand-written top level |
| `model/` | the real-number SystemVerilog model, its two testbenches and the burst testbench's parameter table (generated) |
| `layout/` | the script that draws the conveyor core from the kit's PCells and the sizes in its netlist |
| `benches/` | one ngspice deck for each bench, `measure.py`, which turns their tables into figures, and `model.py`, the model bench |
| `benches/model/` | the model bench's block runs |
| `benches/blocks/` | block testbenches, run by hand while designing; CI does not run them |
| `signoff/` | the configurations of the channel and of the drawn core, the locked limits and the pending list |
| `runs/` | configurations and recorded tables of the runs made outside CI |
| `tests/` | tests of the measurements, their inputs, and the planted faults |
| `doc/` | datasheet, design notes, design review, plots and the scripts that draw them |
