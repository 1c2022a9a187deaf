# atrimscfilter datasheet

atrimscfilter is a fully differential switched-capacitor interpolator for IHP SG13G2. You feed it a
held 32 kS/s stream, and it gives you 64 kS/s samples with the image of every passband tone rejected
by more than 40 dB. The filter is a direct-form-II recursion with two poles and a four-tap numerator,
built in polyphase form, so its cells run at 32 kS/s. Its OTAs run on a sub-microamp bias that a
start-up calibration ties to an on-chip MIM capacitor, the reference voltage and the clock period, so
that their settling takes the same share of a slot at every corner. It draws under 7 uW.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | 32 kS/s held stream, 0.6 Vpp differential full scale about vcm. Change it in slot B; it is sampled at the end of slot A |
| outp, outn | output | 64 kS/s samples, each driven in the second half of its slot and held on the 1 pF load from the slot's end until the other summer connects in mid-slot. While held, the pins float and droop at 125 C |
| vcm | input | common-mode reference, vdd/2 |
| vref | input | calibration reference, 0.5 V |
| clk | input | 64 kHz clock, 50% duty |
| rst_n | input | active-low reset; calibration starts at its release |
| frame | output | high during slot B, so that the stage before can change its sample |
| cal_done | output | high once the trim code is frozen |
| code0 to code4 | output | trim code, code4 the MSB |

## Operating conditions

| item | range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 125 C |
| clock | 64 kHz (one slot is 15.625 us) |
| source impedance of inp, inn, vcm and vref | 10 kOhm |
| clock and reset edges | 5 to 20 ns, through 1 kOhm |
| output load | 1 pF per side |

## Starting it

Hold rst_n low while the supply comes up. The reference and every bias line settle within 42 us of a
5 us supply ramp (startup bench, fast), and every OTA's outputs are held at vcm while rst_n is low.
When you release rst_n, the search waits for the lines, tries each bit of the 5-bit trim code from
the MSB down with a ramp on C_cal over exactly one clock period, and raises cal_done 17.4 clock cycles
after the release (cal bench, every corner). The first rising clock edge after the release starts
slot A of frame 0. Give the filter a few frames after cal_done before you use its output; the
sign-off benches measure from 0.344 ms. The code then stays frozen until the next reset, and the
search's clock stops.

## Figures

Each figure is the worst over the corners where the specification asks for one. The corners are tt
(1.2 V, 27 C), slow (ss MOS and wcs passives, 1.08 V, -40 C) and fast (ff and bcs, 1.32 V, 125 C).
Output figures read each sample 20 ns before the end of the slot in which its summer drives the pins.
The source column says whether the figure comes from the schematic with the extracted half-delay cell
(every bench that instances H1 to H3 uses its extraction, every other block its schematic), from
the model, or from the drawn cell alone. The whole-circuit and block figures come from the
clean-clone CI run of 224c6bf (sign-off 1.6c), whose circuits are the ones described here, and so do
the model bench's figures.

| figure | limit | worst | where | best | source |
|---|---|---|---|---|---|
| passband deviation, 1, 3 and 6 kHz, dB | at most 0.25 | 0.100 | fast | 0.024 | schematic, multitone |
| image rejection, 2 kHz tone, dB | at least 40 | 50.5 | slow | 52.3 | schematic, tone |
| THD, 2 kHz at 0.6 Vpp, dB | at most -50 | -68.4 | slow | -73.1 | schematic, tone |
| interpolation error against the designed output, dB | at most -30 | -38.7 | fast | -47.2 | schematic, multitone |
| supply power after calibration, uW | at most 7 | 6.70 | tt | | schematic, tone |
| output noise to 32 kHz, uVrms (.noise estimate) | at most 400 | 380.5 | tt, 125 C | 320.4 (27 C) | schematic, noise |
| OTA bias after trim, worst of 10 seeds, % | at most 6 | 2.82 | tt seed 8 | 0.45 | schematic, cal |
| calibration time, clock cycles | at most 100 | 17.4 | every corner | 17.4 | schematic, cal |
| trim code margin, LSB | at least 1 | 8 | fast, -40 C | 13 | schematic, cal |
| differential loop phase margin, deg | at least 45 | 88.5 | fast | 91.6 | schematic, stability |
| common-mode loop phase margin, deg | at least 45 | 98.0 | tt | 101.9 | schematic, stability |
| reference start-up to 2%, us | at most 100 | 41.6 | fast | 26.5 | schematic, startup |
| model's 2 kHz gain against the transistor filter core, dB | at most 0.1 | 0.065 | fast | 0.017 (slow) | model and schematic, model |
| Rayleigh bound, passband, dB (coverage 0.995) | at most 0.25 | 0.0849 | | | design |
| Rayleigh bound, image, dB | at least 40 | 44.4 | | | design |
| H1 to H3 cell alone, last-microsecond change of the hold slot, % | at most 0.01 | 0.0086 | fast | 0.0004 | extracted layout, hd_drawn |

The model bench's runs in that CI run read 0.021 dB of gain agreement at tt, 0.017 dB at slow and
0.065 dB at fast. The model's own calibration ends at codes 11, 13 and 8, and the model takes 0.013
to 0.018 s of CPU where the transistor filter core takes 670 to 707 s for the same 0.4 ms record, a
ratio of 36,000 to 56,000.

### Limits you should know

- The output summers S0 and S1 are still moving at the end of their slot when they drive the 1 pF
  load: the change over the last microsecond is 0.36 to 1.85% against a budget of 0.1% (settle_s
  bench in the CI run of 224c6bf, schematic, bias 6% low). The interpolation error above already contains this error.
- A frozen code moves with temperature. Calibrated at -40 C and run at 125 C the bias moves +1.8% at
  tt, -0.65% at slow and +0.9% at fast, and calibrated hot and run cold, -2.6%, -0.1% and -1.0%
  (drift bench at commit a61242f, schematic, outside CI). Where the MOS and passive corners cross,
  the drift is larger. With ss MOS and bcs passives it reads +3.3% and -9.1% at 1.08 V, and with
  ff MOS and wcs passives -10.1% and +13.1% at 1.08 V (the same bench at those crossings of
  signoff/bias_crossings.toml, same commit). Calibrate again if the die temperature moves by more
  than a few tens of degrees.
- The trim DAC spans every crossing of process, passives, supply and temperature: the found code
  stays at least 2 LSB inside 0 to 31 (bias_crossings configuration in the CI run of 224c6bf,
  schematic). Its step is
  1/(11 + code), up to 7.7% at the lowest code found, so the bias lies within half of that step of
  its target before mismatch.
- The noise figure is an estimate from .noise of each cell in each phase, summed through the noise
  gains of the quantized filter; ngspice has no periodic noise analysis.

## Curves

Each plot is made by `scripts/datasheet_plots.py` from the model's records in doc/records (made by
`make records` with the parameters that the model bench measured at the fast corner, the corner with
the largest gain errors, and a table of the reference over temperature made by
`scripts/cal_table.py` at that corner) and from the cal and noise benches' own outputs at tt.

![frequency response](plots/response.png)

The frequency response of the model from 0 to 32 kHz, with the designed response and the transistor
filter core's 2 kHz gain (model records at fast; the transistor point from the model bench at tt in the CI run of 224c6bf, schematic).

![passband](plots/passband.png)

![output spectrum](plots/spectrum.png)

The output spectrum of the 2 kHz tone at 0.6 Vpp over 16,384 output samples, from the model. The
model's only nonlinearity is its slewing, so its harmonics are far below the transistors' THD in the
table.

![THD against amplitude](plots/thd.png)

![calibration](plots/calibration.png)

The trim code during the search (cal bench, tt, schematic, CI run of 224c6bf): each bit is tried for four slots and
kept or dropped after its window.

![bias over temperature](plots/bias_temperature.png)

The bias error before and after trim over temperature, from the model calibrated at each
temperature with the reference's current from the reference deck at that temperature (fast). The
model's search ends 6 to 8 LSB inside the span from -40 to 125 C, with the bias within 1.7% of
C_cal vref / T (model, `make records` at fast, doc/records/records.md). The record keeps the DAC's end-to-end base at its 125 C
value (13.2 units, the 11 base units and the units' leakage at 125 C) at every temperature.

![noise shares](plots/noise_shares.png)

Each cell's share of the output noise power (noise bench, tt, 27 C, schematic, CI run of 224c6bf).

![half-delay cell layout](half_delay_layout.png)

The drawn H1 to H3 half-delay cell, 276 by 149 um.
