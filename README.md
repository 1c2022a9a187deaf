# atrimscfilter

atrimscfilter is a fully differential, self-calibrating switched-capacitor interpolator on IHP SG13G2
for the output path of an automotive sensor-interface chip. It doubles a 32 kS/s stream to 64 kS/s
(L = 2) with a direct-form-II filter of two poles and a four-tap numerator, rejects the image by 40 dB
and draws under 7 uW. Its sub-microamp OTA bias is tied at start-up to an on-chip MIM capacitor, the
reference voltage and the 64 kHz clock period, so that OTA settling takes the same share of a slot at
every corner and temperature.

```
 inp/inn --> R --> H1 --> H2 --> H3 --> H4 --> H5        delay line of half-delay cells
 (32 kS/s)   ^     |             |
             +-c1--+             |                      recursion: H1 and H3 back into R
             +-c2----------------+

 S0 <-- taps from R, H2, H4   (samples in slot B, drives the output in the second half of slot A)
 S1 <-- taps from H1, H3, H5  (samples in slot A, drives the output in the second half of slot B)
 S0, S1 --> MUX --> outp/outn (64 kS/s, 1 pF per side)

 clk --> clockgen --> slots A and B, early phases, multiplexer phases, frame
 rst_n --> search (cal_sar) --> 5-bit trim DAC --> bias_lines --> every OTA
             ^ StrongARM <-- ramp on C_cal, charged for one clock period, against vref
```

## Results

The table is a copy of the sign-off's own `spec/table.md` from the clean-clone CI run of commit
224c6bf named under CI below, 2026-12-24, sign-off 1.6c, corners tt (1.2 V, 27 C), slow (ss, 1.08 V,
-40 C) and fast (ff, 1.32 V, 125 C). Every bench that instances the H1 to H3 half-delay cell
simulates its extracted layout and every other block its schematic; the sign-off's status column
says "on the schematic" for these mixed netlists too. Its last rows come from the drawn cell's own
configuration and from the bias span over the crossings. Rows that are not met are listed with
their reasons in `signoff/pending`.

In that run the whole circuit starts, calibrates in 17.4 clock cycles and interpolates at every
corner: -43.8 dB of interpolation error at tt, at most 0.100 dB of passband deviation, at least
50.5 dB of image rejection and -68.4 dB of THD or better (-73.1 dB at tt), at 6.70 uW at tt. The
output noise estimate is 320.4 uVrms at 27 C and 380.5 uVrms at 125 C. The model agrees with the
transistor filter core on the 2 kHz gain within 0.017 to 0.065 dB. The one row still missed is the
output summers' own settling (s_linear_settle). The trim DAC spans all 24 crossings of process,
passives, supply and temperature with at least 2 LSB to spare. The other results at the crossings,
outside CI and from before the bias rework, are in `doc/crossings.md`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| passband deviation from the designed response, 0 to 6.4 kHz, after calibration: worst of a 1, 3 and 6 kHz multitone on the whole circuit | at most 0.25 | 0.099931 | dB | fast | 0.024483 | 0.099931 | met on the schematic |
| rejection of the 30 kHz image of a 2 kHz tone at the 64 kS/s output, whole circuit | at least 40 | 50.503 | dB | slow | 50.503 | 52.275 | met on the schematic |
| THD for a 2 kHz, 0.6 Vpp differential input, whole circuit with the extracted half-delay cell | at most -50 | -68.397 | dB | slow | -73.133 | -68.397 | met on the schematic |
| stretch: THD of -60 dB at typical | at most -60 | -73.133 | dB | tt | -73.133 | -73.133 | met on the schematic (stretch) |
| after calibration, worst OTA bias error against its designed multiple of C*Vref/T at the same corner, over mismatch seeds | at most 6 | 2.8221 | % | tt sample 8 | 0.44579 | 2.8221 | met on the schematic |
| the 5-bit trim DAC spans the untrimmed spread: the found code stays at least 1 LSB inside the range at every corner and temperature | at least 1 | 8 | LSB | fast temp=-40 | 8 | 13 | met on the schematic |
| 64 kHz clock cycles from reset release to calibration done | at most 100 | 17.36 | cycles | slow | 17.36 | 17.36 | met on the schematic |
| output noise integrated to 32 kHz: an estimate from .noise, not a periodic noise analysis | at most 400 | 380.52 | uVrms | tt temp=125 | 320.4 | 380.52 | met on the schematic |
| supply power after calibration, filter running | at most 7 | 6.702 | uW | tt | 6.702 | 6.702 | met on the schematic |
| the real-number model's passband gain at 2 kHz against the transistors at the same corner | at most 0.1 | 0.065175 | dB | fast | 0.016978 | 0.065175 | met on the schematic |
| 5-sigma Rayleigh bound of the passband deviation, 0 to 6.4 kHz, for a 0.1% capacitor-ratio error | at most 0.25 | 0.0849 | dB | tt | 0.0849 | 0.0849 | met |
| 5-sigma Rayleigh bound of the image rejection, 25.6 to 32 kHz, for a 0.1% capacitor-ratio error | at least 40 | 44.418 | dB | tt | 44.418 | 44.418 | met |
| 64 kS/s output samples against the designed filter's output for the same input, error over signal | at most -30 | -43.749 | dB | tt | -43.749 | -43.749 | met on the schematic |
| 64 kS/s output samples against the designed filter's output for the same input, error over signal, every corner | at most -30 | -38.654 | dB | fast | -47.179 | -38.654 | met on the schematic |
| worst differential loop phase margin of every OTA in its reset and hold loops, with its real load | at least 45 | 88.511 | deg | fast | 88.511 | 91.612 | met on the schematic |
| worst common-mode loop phase margin of every OTA with its switched-capacitor feedback | at least 45 | 98.044 | deg | tt | 98.044 | 101.85 | met on the schematic |
| time for the self-biased current reference to come within 2% of its final value after the supply ramps | at most 100 | 41.572 | us | fast | 26.523 | 41.572 | met on the schematic |
| failed checks of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| unknown output bits after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at slow and fast with a 5% derate, routed | at least 0 | 12499 | ns | tt | 12499 | 12499 | met |
| worst hold slack at slow and fast with a 5% derate, routed | at least 0 | 0.1331 | ns | tt | 0.1331 | 0.1331 | met |
| violations left by the router | at most 0 | 0 |  | tt | 0 | 0 | met |
| calibration done before 0.31 ms, ahead of the 0.344 ms measurement window of the whole-circuit benches | at most 19 | 17.361 | cycles | slow | 17.361 | 17.361 | met on the schematic |
| calibration done before 0.31 ms in the tone bench | at most 19 | 17.361 | cycles | slow | 17.361 | 17.361 | met on the schematic |
| non-overlap between the slot A and slot B phases | at least 2 | 2.2854 | ns | fast | 2.2854 | 6.541 | met on the schematic |
| virtual-ground switches open this long before the others | at least 1 | 1.141 | ns | fast | 1.141 | 3.2127 | met on the schematic |
| half-delay cell (H1 to H3 class) on its real load, bias 6% low: change over the last microsecond of the hold slot | at most 0.01 | 0.0085952 | % | fast | 0.00040476 | 0.0085952 | met on the schematic |
| half-delay cell (H1 to H3 class): slewing over within this share of the slot, bias 6% low | at most 35 | 34.555 | % | tt | 33.767 | 34.555 | met on the schematic |
| half-delay cell (H1 to H3 class): shift of the output common mode after ten hold slots at the largest state swing (0.21 V per side) from its value with the input at vcm | at most 5 | 2.5562 | mV | slow | 0.77763 | 2.5562 | met on the schematic |
| half-delay cell (H4, H5 class) on its real load, bias 6% low: change over the last microsecond of the hold slot | at most 0.01 | 0.00019048 | % | fast | 0 | 0.00019048 | met on the schematic |
| half-delay cell (H4, H5 class): slewing over within this share of the slot, bias 6% low | at most 35 | 29.683 | % | slow | 29.108 | 29.683 | met on the schematic |
| leakage of the ramp node on C_cal | at most 40 | 6.333 | pA | fast | 0.075627 | 6.333 | met on the schematic |
| comparator threshold shift from joining it to C_cal, in percent of vref | at most 0.5 | 0.3 | % | tt | 0.2 | 0.3 | met on the schematic |
| charge reaching C_cal against the copy current integrated over each window | at most 0.3 | 0.16052 | % | tt | 0.11522 | 0.16052 | met on the schematic |
| supply current of the ramp copy and its cascode replicas after cal_done | at most 5 | 1.9596 | nA | fast | 0.041089 | 1.9596 | met on the schematic |
| supply current of the whole circuit under reset, every OTA and bias line, within 2% of its final value after a 5 us and a 1 ms supply ramp | at most 200 | 54.304 | us | fast | 39.725 | 54.304 | met on the schematic |
| supply current of the whole circuit under reset after both supply ramps, so that no bias line is left off | at least 2 | 2.38 | uA | slow | 2.38 | 4.3111 | met on the schematic |
| output summers S0 and S1 on their real load (multiplexer, 1 pF holding the other summer's sample), bias 6% low: change over the last microsecond of the transfer slot | at most 0.1 | 1.8507 | % | fast | 0.35786 | 1.8507 | missed on the schematic |
| output summers S0 and S1: slewing over within this share of the slot, bias 6% low | at most 35 | 23.642 | % | tt | 23.054 | 23.642 | met on the schematic |
| gm of the S-class OTA in its summer against a bare OTA of its designed 6 Iu tail, a parameter of the model | at least -10, at most 10 | 1.4852 | % | slow | -0.10238 | 1.4852 | met on the schematic |
| slew rate of the S-class OTA in its summer against design (R's, scaled by the tails and slewing loads), a parameter of the model | at least -10, at most 10 | -3.4372 | % | slow | -3.4372 | -0.66824 | met on the schematic |
| extracted half-delay cell on 52 Cu per side, bias 6% low: change over the last microsecond of the hold slot | at most 0.01 | 0.0085952 | % | fast | 0.00040476 | 0.0085952 | met |
| the found code of the trim search at DC stays at least 1 LSB inside 0 to 31 at every crossing | at least 1 | 2 | LSB | ss_bcs_1p32v_125c | 2 | 13 | met on the schematic |
| the code that the calibration finds on transistors stays at least 1 LSB inside 0 to 31 | at least 1 | 2 | LSB | ss_bcs_1p32v_125c | 2 | 5 | met on the schematic |
| after calibration, worst OTA bias error against its designed multiple of C*Vref/T | at most 6 | 0.46771 | % | ss_bcs_1p32v_125c | 0.28787 | 0.46771 | met on the schematic |

## Datasheet and model

The datasheet, written as a user guide with its curves, is [doc/datasheet.md](doc/datasheet.md). The
real-number SystemVerilog model in `model/` (one module a cell, with the search of `rtl/` unchanged)
takes its parameters from block decks in `benches/model/` that the `model` bench runs at the same
corner, and agrees with the transistor filter core on the 2 kHz gain within 0.017 to 0.065 dB. It runs
in Icarus 36,000 to 56,000 times faster than the transistors on the same 0.4 ms record (model bench
in the CI run of 224c6bf: 0.013 to 0.018 s of CPU against 670 to 707 s). `make records` runs its long records: the response
from 0 to 32 kHz, THD against amplitude, a 16,384-sample spectrum, the calibration over temperature
and a capacitor-mismatch Monte Carlo against the Rayleigh bound; the committed results, failures too,
are in `doc/records/records.md`. `scripts/datasheet_plots.py` makes the datasheet's plots from them
and from the benches' outputs; it needs matplotlib (`.venv/bin/pip install ".[plot]"`), which CI does
not install.

## Drawn half-delay cell

![half-delay cell layout](doc/half_delay_layout.png)

The H1 to H3 cell is drawn from the kit's PCells by `layout/half_delay.py` (276 by 149 um, 41,252 um2)
and signed off alone by `signoff/half_delay.toml` (CI run of 224c6bf): zero errors in the kit's KLayout DRC deck, an LVS
match of 114 devices, and its extraction (1,148 fF of wiring) on 52 Cu per side with the bias 6% low,
whose last microsecond moves 0.0086% at fast (extracted, final CI run). The planted fault, one Ci unit left unconnected, fails
LVS.

The whole filter simulates the extracted cell as well. The `layout` key of half_delay in
`signoff/atrimscfilter.toml` makes signoff extract and match the GDS in every run and put the flat
netlist (332 coupling capacitors, 142 MOS with the fingers unmerged) in place of the schematic, which
carries no wire-load estimates, so `make layout` must run before any whole-filter bench.

## Use

Two commands do all the set-up on a fresh machine of this kind (the kit, ngspice, Icarus and the
`signoff` command are part of the machine; the Makefile makes a Python virtual environment):

    make typical      # design the coefficients, build the search, draw the half-delay cell, simulate the whole filter at tt
    make test         # pytest, then the whole sign-off

`make test` runs `signoff run signoff/atrimscfilter.toml` (the whole filter, with the extracted
half-delay cell) and
`signoff run signoff/half_delay.toml` (the drawn half-delay cell: DRC, LVS, its extraction on its real
load and the planted layout fault) and `signoff run signoff/bias_crossings.toml` (the trim DAC's span
at DC over the 24 crossings of process, passives, supply and temperature and the three sign-off
corners, and the calibration transient at the two crossings nearest the span's ends). The project needs the `signoff` command,
and only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every
failing item stands in `signoff/pending` with its reason; `make pending` prints that list.

Other targets:

| target | what it does |
|---|---|
| `make design` | fits and quantizes the filter, writes `design/coefficients.json` and the three summers |
| `make rtl` | compiles the search for ngspice's d_cosim (`build/cal_sar/cal_sar.vvp`) |
| `make layout` | draws the half-delay cell with KLayout (`build/layout/half_delay.gds`) |
| `make count` | counts the devices of the whole circuit |
| `make sim BENCH=cal CORNER=slow` | runs one bench at one corner while designing |
| `make crossings` | runs the blocks' short benches at the crossings of the supply and temperature ranges, outside CI, and writes `doc/crossings.md` |
| `make records PARAMS=... CAL_TABLE=...` | runs the model's long records, outside CI, into `doc/records` |

## Layout of the repository

| folder | content |
|---|---|
| `circuits/` | one block a file, hand-written SPICE (the summers are generated from the design) |
| `rtl/` | the calibration search, SystemVerilog, and its planted fault |
| `model/` | the real-number model, SystemVerilog |
| `layout/` | the drawing script of the half-delay cell, its picture script and the planted layout fault |
| `benches/` | ngspice decks |
| `atrimscfilter/` | filter design, measurements and the noise sum (Python, numpy and scipy) |
| `signoff/` | the sign-off configurations (whole filter, drawn half-delay cell, bias span over the crossings), the locked limits and the pending list |
| `scripts/` | build and bench helpers, the datasheet's plot script and the model's temperature table, and the crossings' configuration and runner, which CI does not run |
| `doc/` | the datasheet and its plots, design notes, the design review, the model's records and the results at the crossings |
| `tests/` | pytest cases; `tests/cases/` holds inputs that the project wrote |

## CI

`.ci/run` checks the machine's tools, makes the Python environment, and runs `make test`, then
prints a core-minute ledger of the sign-off's simulations (`scripts/ledger.py`: the time of each
ngspice run, which uses one thread, and twice the flow's wall time, since it runs on two),
`signoff/pending` and its own wall time.

The results table above comes from the clean-clone run of commit 224c6bf on 2026-12-24: SIGNOFF
OPEN for the whole filter (only s_linear_settle failed, which is listed), SIGNOFF PASS for the drawn
cell and for the bias span over the crossings, exit 0, in 3,134 s on 8 cores. Its ledger:

| bench | runs | core-minutes | longest run, minutes |
|---|---|---|---|
| tone | 3 | 92.2 | 31.1 |
| multitone | 3 | 90.9 | 30.4 |
| model | 21 | 41.9 | 11.9 |
| cal | 42 | 37.4 | 1.1 |
| startup | 3 | 9.3 | 4.2 |
| faults/s_tail_short | 18 | 6.9 | 0.9 |
| model_blocks | 18 | 6.4 | 0.8 |
| settle | 3 | 3.8 | 1.3 |
| settle_s | 3 | 3.4 | 1.3 |
| noise | 2 | 2.5 | 1.5 |
| faults/ramp_left_on | 3 | 2.3 | 0.8 |
| clockgen | 3 | 1.7 | 0.6 |
| hd_settle_small | 3 | 1.4 | 0.5 |
| stability | 3 | 0.9 | 0.4 |
| cal_cmp | 3 | 0.9 | 0.3 |
| cal_leak | 3 | 0.0 | 0.0 |
| sar_flow | 1 | 3.3 | 1.6 |
| hd_drawn (signoff/half_delay.toml) | 3 | 3.2 | 1.2 |
| bias_span (signoff/bias_crossings.toml) | 27 | 4.0 | 0.2 |
| cal (signoff/bias_crossings.toml) | 2 | 1.8 | 1.0 |

The budget is 200 core-minutes with no run over 25 minutes, so that CI fits its 120-minute limit on
a 2-core machine as well. This run read 305.3 core-minutes for the whole filter, 3.2 for the drawn
cell and 5.9 for the bias span, 314.4 in all, with a longest run of 31.1 minutes, and the item is
listed as ci_budget. The whole-circuit runs are most of the ledger, and their CPU time depends on what shares the
machine: a tone run at fast with the extracted cell took 21.1 minutes beside two other runs. They
integrate with trapezoidal steps at reltol 1e-4; a reltol of 1e-3 spoiled the THD, and a larger
maximum step saved nothing, since the clock edges set the step (design notes, failure 61).
