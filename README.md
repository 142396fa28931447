# Biltrac

Biltrac is a monitor-photodiode current-sense channel for the burst-mode laser transmitter of an
access-network chip, on IHP SG13G2 with sg13_hv devices, 3.0 to 3.6 V and -40 to 95 C. A class-A
second-generation current conveyor (CCII+) with adaptive offset cancellation holds the photodiode
anode X at VY and conveys its current IX (2 to 100 uA) to a Z mirror. The mirror copies it into a
10 kOhm rppd, and a two-stage Miller buffer hands OUT = IX x 10 kOhm to a 2 pF ADC sampling
capacitor. From EN rising, with the photodiode current already flowing, OUT settles within 1 % in
at most 2.5 us, so the laser's power-control loop can sample each such burst. If the current
starts with EN the wake-up is longer, and misses 2.5 us at sf_cold_low at IX 2 uA. With RANGE
high a low range reads 0.4 to 20 uA into the same 1.0 V, a transresistance of 50 kOhm.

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

Not signed off. The wake cell was redesigned so that the conveyor is handed X on states
(design notes, 'Handover by state'). The figures below are from the `.ci/run` on a clean clone
of commit b6edf01 with an empty HOME, except the one marked as a hand run; the run took 60 min
on eight cores, against an aim of 30. Every channel figure is from the whole channel with the
conveyor core extracted from its layout and the other cells as schematics. That run ended
SIGNOFF OPEN for `signoff/biltrac.toml`, every row and fault that it failed or left without a
value being on the pending list, and SIGNOFF PASS for `signoff/ccii.toml` and
`signoff/wake_crossings.toml`; `.ci/run` exited 0.

| Row | Limit | Worst seen | Where |
|---|---|---|---|
| wakeup | at most 2.5 us | 1.72 us | ss_cold, IX 2 uA, VY 0.8 V |
| wakeup_low | at most 2.5 us | 2.23 us | ss_cold, IX 0.4 uA, VY 0.8 V |
| wakeup_cold_high, wakeup_low_crossings | at most 2.5 us | 1.77 us, 2.45 us | fs_cold_high IX 2 uA; ff_hot_wcs IX 0.4 uA, VY 2.0 V (`signoff/wake_crossings.toml`) |
| x_headroom, x_headroom_off | at least 100 mV | 154 mV, 144 mV | ss_cold, IX 120 uA, VY 2.0 V (-40 C for the power-down) |
| x_rest | at most 1000 mV | 764 mV | ss_cold, -40 C, IX 120 uA, VY 2.0 V |
| idd_off | at most 2 uA | 0.023 uA | ff_hot, 95 C, IX 100 uA |
| offset_sys, drain_balance, cancel_match | 0.5 mV, 20 mV, 20 mV | 0.021 mV, 5.12 mV, 1.51 mV | ss_cold, IX 100 uA, VY 0.8 V; cancel_match at ff_hot, IX 100 uA, VY 2.0 V |
| gain_error | at most 1 % | 0.79 % | ff_hot, IX 2 uA, VY 2.0 V |
| rx | at most 10 Ohm | 0.39 Ohm | ss_cold, IX 100 uA, VY 0.8 V |
| pm_loop | at least 55 deg | no figure; about 52 deg by hand | the loop bench's reading refuses every point, since the dominant pole now lies under its 1 Hz start; a hand run from 1 mHz at tt, IX 2 uA, VY 0.8 V gives about 52 deg. The margin misses at every corner, and is lowest at ff_hot and at the fast corners (pending list) |
| pm_buffer | at least 60 deg | 69.2 deg | ff_hot, IX 100 uA |
| startup, startup_out_end | 1; at most 1 % | 1 at 19 of 20 points; 0.00055 % | both ramps at five corners, rshunt 1e12; ngspice stopped at ff_hot on the 1 ms ramp (pending list) |
| ready_time | at most 0.5 us | 0.30 us | fs_hot_low |
| range_level, range_level_idd | at most 1 %, 10 uA | 0.0075 %, 5.3 uA | fs_hot_low, ff_hot |
| transfer_lin | at most 3 % | 0.29 % | ff_hot |
| model_agreement | at most 20 % | 23.3 %, missed | fs_hot_low, IX 2 uA, VY 0.8 V; no value at ff_hot, IX 100 uA, VY 0.8 V (pending list) |
| wakeup_model | at most 2.5 us | 1.91 us | 19 of 20 points; no value at ff_hot, IX 100 uA, VY 0.8 V (pending list) |
| model_agreement_low | at most 20 % | 9.7 % | tt, IX 0.4 uA, VY 0.8 V |
| gain_error_low | at most 1 % | 3.77 %, missed | ff_hot, IX 0.4 uA, VY 2.0 V (pending list) |
| idd_on_low | at most 1.0 mA | met at 4 corners | ngspice stopped at ff_hot (pending list) |
| core_offset, core_drain_balance (core alone) | 0.5 mV, 20 mV | met | `signoff/ccii.toml`, drc, lvs and pex pass |

The low range's gain error, the model's agreement, the re-enable after a short off time
(design review R49) and pm_loop are not met, and four runs gave no value (pending list). `make crossings` was not
run again on the new handover; `runs/crossings.md` still holds commit 4ad33a5's figures, and
the wake-up crossings are held by `signoff/wake_crossings.toml`.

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
last `signoff run` of both configurations, leaving out with a sentence a plot whose row has no
value in that run, and `make plots` redraws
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
