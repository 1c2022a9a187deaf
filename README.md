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

The table is a copy of the sign-off's own `spec/table.md` from the run named below. Rows that are not
met are listed with their reasons in `signoff/pending`.

Run: the first `.ci/run` on a clean clone named under CI below, 2026-12-23, sign-off 1.6c, schematic netlists (no block is drawn
yet), corners tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 125 C).

The whole circuit starts, calibrates in 17.4 clock cycles and interpolates at every corner: -39.0 dB
of interpolation error at tt (-35.6 dB at fast, -44.3 dB at slow), at most 0.12 dB of passband
deviation, at least 50.6 dB of image rejection and -66.6 dB of THD or better, at 5.41 uW at tt.
The rows still missed are the output noise estimate (437 and 480 uVrms), the bias error of one
mismatch sample at fast (6.19%), the half-delay cells' slewing share and the small cell's last
microsecond at fast, and the charge reaching C_cal at tt and fast. `signoff/pending` gives each
reason.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| passband deviation from the designed response, 0 to 6.4 kHz, after calibration: worst of a 1, 3 and 6 kHz multitone on the whole circuit | at most 0.25 | 0.12329 | dB | fast | 0.034057 | 0.12329 | met on the schematic |
| rejection of the 30 kHz image of a 2 kHz tone at the 64 kS/s output, whole circuit | at least 40 | 50.586 | dB | slow | 50.586 | 51.898 | met on the schematic |
| THD for a 2 kHz, 0.6 Vpp differential input, whole circuit with the extracted half-delay cell | at most -50 | -66.573 | dB | slow | -82.041 | -66.573 | met on the schematic |
| stretch: THD of -60 dB at typical | at most -60 | -82.041 | dB | tt | -82.041 | -82.041 | met on the schematic (stretch) |
| after calibration, worst OTA bias error against its designed multiple of C*Vref/T at the same corner, over mismatch seeds | at most 6 | 6.1892 | % | fast sample 10 | 0.32417 | 6.1892 | missed on the schematic |
| the 5-bit trim DAC spans the untrimmed spread: the found code stays at least 1 LSB inside the range at every corner and temperature | at least 1 | 5 | LSB | fast temp=125 | 5 | 15 | met on the schematic |
| 64 kHz clock cycles from reset release to calibration done | at most 100 | 17.36 | cycles | slow | 17.36 | 17.36 | met on the schematic |
| output noise integrated to 32 kHz: an estimate from .noise, not a periodic noise analysis | at most 400 | 480.37 | uVrms | tt temp=125 | 437.4 | 480.37 | missed on the schematic |
| supply power after calibration, filter running | at most 7 | 5.4141 | uW | tt | 5.4141 | 5.4141 | met on the schematic |
| the real-number model's passband gain at 2 kHz against the transistors at the same corner | at most 0.1 |  | dB |  |  |  | not measured |
| 5-sigma Rayleigh bound of the passband deviation, 0 to 6.4 kHz, for a 0.1% capacitor-ratio error | at most 0.25 | 0.0849 | dB | tt | 0.0849 | 0.0849 | met |
| 5-sigma Rayleigh bound of the image rejection, 25.6 to 32 kHz, for a 0.1% capacitor-ratio error | at least 40 | 44.418 | dB | tt | 44.418 | 44.418 | met |
| 64 kS/s output samples against the designed filter's output for the same input, error over signal | at most -30 | -39.006 | dB | tt | -39.006 | -39.006 | met on the schematic |
| 64 kS/s output samples against the designed filter's output for the same input, error over signal, every corner | at most -30 | -35.601 | dB | fast | -44.253 | -35.601 | met on the schematic |
| worst differential loop phase margin of every OTA in its reset and hold loops, with its real load | at least 45 | 88.689 | deg | fast | 88.689 | 91.002 | met on the schematic |
| worst common-mode loop phase margin of every OTA with its switched-capacitor feedback | at least 45 | 99.085 | deg | tt | 99.085 | 103.43 | met on the schematic |
| time for the self-biased current reference to come within 2% of its final value after the supply ramps | at most 100 | 18.885 | us | fast | 10.199 | 18.885 | met on the schematic |
| failed checks of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| unknown output bits after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at slow and fast with a 5% derate, routed | at least 0 | 12499 | ns | tt | 12499 | 12499 | met |
| worst hold slack at slow and fast with a 5% derate, routed | at least 0 | 0.1331 | ns | tt | 0.1331 | 0.1331 | met |
| violations left by the router | at most 0 | 0 |  | tt | 0 | 0 | met |
| calibration done before 0.31 ms, ahead of the 0.344 ms measurement window of the whole-circuit benches | at most 19 | 17.361 | cycles | slow | 17.361 | 17.361 | met on the schematic |
| calibration done before 0.31 ms in the tone bench | at most 19 | 17.361 | cycles | slow | 17.361 | 17.361 | met on the schematic |
| non-overlap between the slot A and slot B phases | at least 2 | 2.283 | ns | fast | 2.283 | 6.537 | met on the schematic |
| virtual-ground switches open this long before the others | at least 1 | 1.048 | ns | fast | 1.048 | 2.9356 | met on the schematic |
| half-delay cell (H1 to H3 class) on its real load, bias 6% low: change over the last microsecond of the hold slot | at most 0.01 | 0.004119 | % | fast | 0.00038095 | 0.004119 | met on the schematic |
| half-delay cell (H1 to H3 class): slewing over within this share of the slot, bias 6% low | at most 35 | 36.651 | % | tt | 35.433 | 36.651 | missed on the schematic |
| half-delay cell (H4, H5 class) on its real load, bias 6% low: change over the last microsecond of the hold slot | at most 0.01 | 0.010667 | % | fast | 0.00059524 | 0.010667 | missed on the schematic |
| half-delay cell (H4, H5 class): slewing over within this share of the slot, bias 6% low | at most 35 | 39.487 | % | tt | 38.185 | 39.487 | missed on the schematic |
| leakage of the ramp node on C_cal | at most 40 | 8.3153 | pA | fast | 0.098623 | 8.3153 | met on the schematic |
| comparator threshold shift from joining it to C_cal, in percent of vref | at most 0.5 | 0.3 | % | tt | 0.2 | 0.3 | met on the schematic |
| charge reaching C_cal against the copy current integrated over each window | at most 0.3 | 1.0827 | % | fast | 0.17094 | 1.0827 | missed on the schematic |
| supply current of the whole circuit under reset, every OTA and bias line, within 2% of its final value after a 5 us and a 1 ms supply ramp | at most 200 | 68.851 | us | tt | 60.839 | 68.851 | met on the schematic |
| supply current of the whole circuit under reset after both supply ramps, so that no bias line is left off | at least 2 | 2.4558 | uA | slow | 2.4558 | 4.7356 | met on the schematic |

## Drawn half-delay cell

![half-delay cell layout](doc/half_delay_layout.png)

The H1 to H3 cell is drawn from the kit's PCells by `layout/half_delay.py` (276 by 149 um, 41,031 um2)
and signed off alone by `signoff/half_delay.toml`: zero errors in the kit's KLayout DRC deck, an LVS
match of 112 devices, and its extraction (1,139 fF of wiring) on 52 Cu per side with the bias 6% low.
The planted fault, one Ci unit left unconnected, fails LVS. The whole filter still simulates the
cell's schematic, so the THD row is judged on the schematic (`signoff/pending`, half_delay_layout).

## Use

Two commands do all the set-up on a fresh machine of this kind (the kit, ngspice, Icarus and the
`signoff` command are part of the machine; the Makefile makes a Python virtual environment):

    make typical      # design the coefficients, build the search, simulate the whole filter at tt
    make test         # pytest, then the whole sign-off

`make test` runs `signoff run signoff/atrimscfilter.toml` (the whole filter on its schematic) and
`signoff run signoff/half_delay.toml` (the drawn half-delay cell: DRC, LVS, its extraction on its real
load and the planted layout fault). The project needs the `signoff` command,
and only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every
failing item stands in `signoff/pending` with its reason; `make pending` prints that list.

Other targets:

| target | what it does |
|---|---|
| `make design` | fits and quantizes the filter, writes `design/coefficients.json` and the three summers |
| `make rtl` | compiles the search for ngspice's d_cosim (`build/cal_sar/cal_sar.vvp`) |
| `make layout` | draws the half-delay cell with KLayout (`build/layout/half_delay.gds`) and writes its LVS schematic |
| `make count` | counts the devices of the whole circuit |
| `make sim BENCH=cal CORNER=slow` | runs one bench at one corner while designing |

## Layout of the repository

| folder | content |
|---|---|
| `circuits/` | one block a file, hand-written SPICE (the summers are generated from the design) |
| `rtl/` | the calibration search, SystemVerilog |
| `layout/` | the drawing script of the half-delay cell, its picture script and the planted layout fault |
| `benches/` | ngspice decks |
| `atrimscfilter/` | filter design, measurements and the noise sum (Python, numpy and scipy) |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `doc/` | design notes and the design review |
| `tests/` | pytest cases; `tests/cases/` holds inputs that the project wrote |

## CI

`.ci/run` checks the machine's tools, makes the Python environment, and runs `make test`, then
prints a core-minute ledger of the sign-off's simulations (`scripts/ledger.py`: the time of each
ngspice run, which uses one thread, and twice the flow's wall time, since it runs on two),
`signoff/pending` and its own wall time.

The results table above comes from the first of two clean-clone runs on 2026-12-23 (1,632 s on
8 cores, SIGNOFF OPEN). The second run had the cal bench at a 100 ns print step and the
whole-circuit benches at a 1 us largest step. Its slow tone stopped at 578 us with a time step too
small, so it ended SIGNOFF FAIL, and the whole-circuit decks went back to the 0.5 us step of the
first run. The cal bench keeps the 100 ns step, with which all 42 of its runs passed or missed
exactly as before. No clean-clone run has been made of the final commit as a whole.

| bench | first run: runs, core-minutes, longest minutes | second run: runs, core-minutes, longest minutes |
|---|---|---|
| tone | 3, 78.8, 26.7 | 3, 75.7, 28.2 (slow stopped) |
| multitone | 3, 78.7, 26.5 | 3, 83.3, 28.6 |
| cal | 42, 35.9, 1.0 | 42, 19.4, 0.5 |
| startup | 3, 8.4, 3.5 | 3, 9.2, 3.8 |
| clockgen, settle, hd_settle_small, cal_cmp, stability, noise, cal_leak | 20, 5.5, 0.5 | 20, 6.0, 0.5 |
| sar_flow | 1, 2.7, 1.4 | 1, 3.1, 1.5 |
| total | 210.1, 26.7 | 196.6, 28.6 |

The budget is 200 core-minutes with no run over 25 minutes, so that CI fits its 120-minute limit on
a 2-core machine as well. With the cal bench's shorter step the ledger comes to about 193
core-minutes, but each whole-circuit run (0.85 ms, about 1,160 MOS, some 870 time steps per slot,
most of them at the clock edges) still takes 26 to 29 minutes, so the budget is not met yet.
