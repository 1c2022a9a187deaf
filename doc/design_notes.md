# Design notes

These notes record the design decisions that differ from the plan, and every design failure met on
the way, with its cause and fix. Figures name the bench and corner that made them; all of them come
from the schematic unless they say otherwise.

## Decisions

**Tails.** H1 to H3 run at 7 Iu, H4 and H5 at 4 Iu, R at 7 Iu and S0 and S1 at 6 Iu, so that the
OTAs draw 96 Iu in all. The H1 to H3 class drives 39 Cu of 7u units once the summers have their larger
unit, and its bench loads it with 52 Cu (a third more, as before). On that load it slews for 39% of
the slot at 6 Iu and for 33.4 to 33.5% at 7 Iu (settle bench, slow and tt, bias 6% low). H4 and H5
slew for 28.7 to 29.6% at 4 Iu (hd_settle_small bench), against 38 to 39.5% at 3 Iu.

**Bias, second cut.** The reference keeps its continuous core and the 5-bit binary DAC. A switched
MIM correction (the other direction studied) was not taken: with the clock held its loop's stable
state is zero current, it needs about six more wait cycles and a sampled integrator, its DAC steps
upset the loop's charge balance, and it leaves about 2.3 Iu for a new core. Instead the DAC's output
mirror is cascoded on both sides, so the copy's drain sits at the diode's own Vgs, and the DAC runs
on 11 base units of a 26-finger reference mirror: I = Iraw (11 + code + 0.5 half_on)/26. The step
is 1/(11 + code), 9.1% at code 0 and 2.4% at code 31. Once the mirror no longer gained with
temperature, the reference's own drift showed (failure 75), and a short rhigh tail in the resistor
string flattens it. That tail widens the untrimmed spread over the crossings to about 2.5 to 1, so
K0 went to 11 rather than the 18 that the cascode alone would have allowed. The found code runs
from 2 to 26 over the 24 crossings and is 13, 11 and 8 at slow, tt and fast (bias_span bench and
signoff/bias_crossings.toml, schematic).

**Ramp branch off.** The ramp copy and its cascode replicas switch off when cal_done rises, which
saves about 94 nW at tt. The copy's cascode gate is pulled to vdd, so no switch sits in the copy's
current path, and the replica branch is cut at both ends by thick-oxide devices, since thin-oxide
switches leaked 24 nA at fast (failure 76). The vbn line stays at 4 Iu: at 2 Iu the tails' gate
current at 125 C would be 0.41% of it, and its mirror spread at slow would grow from about 1.0% to
1.2% (24 draws), adding about 0.8% to the 3-sigma error at slow for 115 nW.

**Bias budget.** After calibration every OTA's supply current must lie within 6% of its multiple of
C_cal·vref/T (row bias_trim). The cal bench reads the supply current, which the two folding sources
set at 2 nt Iu. The tail reaches it only through the fold node, so the tail's 1.5% at slow
(failure 45) is not part of this row. The error is budgeted as the trim step, a systematic error and
the mirror mismatch between the ramp copy and each OTA's sources:

| part | slow | tt | fast |
|---|---|---|---|
| LSB at the usual code (22, 17 and 5) | 1.9% | 2.1% | 2.8% |
| trim step, half an LSB | 0.95% | 1.05% | 1.4% |
| systematic, copy to sources | -0.15% | -0.11% | -0.07% |
| systematic, charge lost or gained on C_cal | +0.12% | +0.18% | ±0.05% |
| mismatch, 3 sigma, ramp copy to vbn copy | 1.9% | 1.6% | 1.4% |
| mismatch, 3 sigma, vbn diode to the vbp line's sink | 3.5% | 2.9% | 2.2% |
| mismatch, 3 sigma, vbp diode to the sources (nt = 3) | 2.4% | 2.3% | 2.1% |
| mismatch, 3 sigma, all three | 4.7% | 4.0% | 3.3% |
| sum of the trim step, the systematic error and the mismatch | 5.7% | 5.1% | 4.8% |
| decision spread beyond the half LSB, 3 sigma | 3.2% | 2.6% | 1.8% |
| sum with the decision spread added to the mismatch in quadrature | 6.7% | 5.9% | 5.3% |

The mismatch rows come from the kit's mismatch model (Vth 3.9 mV·um for NMOS and 2.2 mV·um for PMOS,
width 4 nm per device) and gm/Id at each corner (vbr units 22, 19 and 16 /V at slow, tt and fast,
vbn units 27, 22 and 16 /V, vbp units 9.6, 8.6 and 7.5 /V). The vbp units are 0.3u wide, so the
width spread adds about 0.45% to the sources' share. The systematic rows are the cal bench's run
without mismatch. The copy's own error against the target there (-0.23%, +0.49% and -0.32% at slow,
tt and fast) holds the trim step, the charge row and the comparator's own offset, and the rest of
the bias error is the copy-to-sources row. The decision spread is the part of the seeds' final copy
error beyond half an LSB (cal bench before the present sizing, standard deviation 1.2%, 1.1% and
1.0% at slow, tt and fast). It comes from the comparison itself: the ramp level at which a seed's
comparator flips ranges from -13 to +17 mV around vref. Taken at a full 3 sigma it leaves slow
without margin, so the comparator is the next lever. The vbn diode against the vbp line's sink is
the largest mismatch share. It cannot grow at the same current without moving vbn away from the
tails' own units (failure 50).

Two sizes follow from the budget. The vbn copy is eight strings of the ramp copy's form (320 um²,
340 um² since the lower halves grew), which takes its share at slow from 2.3 to 1.9%. The vbp
line's cascode is 26u long, so that sinkp sits at vbn at fast, and the copy-to-sources error there
falls from +2.5 to +0.35%.

The ten seeds give these worst errors (cal bench, with the temperature of each corner), before these
two sizes, with them, and with the ramp copy below as well. The worst seed at tt rose to 3.40%
(seed 9), with the run without mismatch at 0.38%.

| corner | bias_trim before | sized | ramp copy | ramp_charge before | sized | ramp copy |
|---|---|---|---|---|---|---|
| slow, -40 C | 6.02% | 3.24% | 2.71% | 0.17% | 0.19% | 0.12% |
| tt, 27 C | 3.55% | 2.21% | 3.40% | 0.33% | 0.37% | 0.18% |
| fast, 125 C | 3.63% | 2.59% | 2.33% | 1.08% | 1.08% | 0.05% |

With the second cut of the bias the step is larger. At the usual codes (13, 11 and 8 at slow, tt
and fast) half an LSB is 2.0%, 2.2% and 2.6%, and the comparator is unchanged, with a 3-sigma
decision spread of 2.6%, 1.2% and 1.5% of vref (24 mismatch draws of the comparator alone). Added
linearly, with the decision spread in quadrature with the mismatch, the budget reaches 7.4%, 6.5%
and 6.2%. The half step is a bounded, uniform error, though, and the mismatch is Gaussian: their
combination stays under 6.3%, 5.4% and 5.2% with 99.73% coverage (computed from the rows above), so
slow misses the 6% budget and the comparator's spread is the next lever (failure 82). The ten
seeds read 2.08% at worst at fast (cal bench, schematic, with the auto-zeroed comparator of failure
82, whose spread is far smaller).

**Ramp copy.** The copy that charges C_cal is cascoded, so that its drain sits near the master's
drain voltage (0.26 V of Vsd at fast) instead of 0.76 to 1.1 V. The cascode's gate comes from a
replica of the master diode and of the cascode, run at a quarter Iu with quarter-width devices so
that they keep the master's and the cascode's current density. At 125 C a sg13_lv_pmos drain edge leaks from its
well about 110 pA per um of width at 1.2 V of reverse bias, in proportion to the voltage and
whatever the drain area. A 0.3u sg13_hv_pmos leaks about 1 pA there, and a 2u sg13_lv_pmos finger
leaks 0.04 pA at tt and 27 C. With their well at vdd, the copy's strings put about 190 pA into the
ramp at fast, 0.43% of the copy current, which never passed through the mirrored channel. The lower
halves of the strings therefore sit in a well of their own on the strings' midpoint, where the upper
halves carry that current, and the vbn copy is built the same way. In its own well a lower half
loses its body effect, which would raise the string's current by 7%, so the lower halves are 11.2u
long instead of 10u. With a fixed master current the copy then carries the same as the old string
at slow, 0.2% more at tt and 1.0% more at fast. At fast the old vbn copy also put about 0.8% of its
line into vbn through the same leakage.

The steer node, between the cascode and the two steering switches, carries about 6 fF (from the
change of ramp_charge with its level). In a window it follows the ramp up to vref, and before the
window the dump switch's Vsg sets its level. The dump switch is 4u long, so that steer waits at
0.34 V at fast, 0.44 V at tt and 0.51 V at slow, near the 0.5 V where a window leaves it, and the
charge that steer gives the ramp at a window's start nearly equals what it takes while following
the ramp. This took ramp_charge at tt from 0.23% to 0.18%. The ramp node's leakage in the hold
state (cal_leak bench, fast) fell from 8.3 pA to 6.3 pA.

With the cascode, the worst drift of the copy current within a window rose from 0.55% to 0.91% at
tt and from 1.02% to 1.27% at fast (second window). The copy's falling Vsd over the ramp probably
offset part of vbr's settling before. The bias_trim figures include its effect.

**Noise.** The output noise is an estimate from .noise, with every cell simulated static in both of
its slots (noise bench). The folding sources of the OTA are long, narrow fingers in strong
inversion (0.3u/15u, gm/I near 8.6 /V at tt instead of 19 /V), which lowers the OTA's noise factor at
the same current, and the summers use a unit capacitor of 8.6u by 8.6u, 1.5 times the area of the
half-delay cells' 7u unit, since they carry most of the output noise. The estimate is 324.4 uVrms at
27 C and 384.2 uVrms at 125 C (noise bench, tt, schematic with the extracted half-delay cell). The
budget, cell by cell:

| cell | capacitors per side | tail | supply current | noise share, 27 C / 125 C | slewing, share of the slot |
|---|---|---|---|---|---|
| R | Cf 20 and inputs 29 units of 8.6u | 7 Iu | 14 Iu | 25.5 / 25.0% | not measured |
| H1 | Ci 12 units of 7u | 7 Iu | 14 Iu | 12.6 / 13.0% | 34.2% (settle) |
| H2 | Ci 12 units of 7u | 7 Iu | 14 Iu | 14.1 / 14.6% | 34.2% (settle) |
| H3 | Ci 12 units of 7u | 7 Iu | 14 Iu | 7.0 / 7.2% | 34.2% (settle) |
| H4 | Ci 6 units of 7u | 4 Iu | 8 Iu | 3.0 / 3.2% | 29.6% (hd_settle_small) |
| H5 | Ci 6 units of 7u | 4 Iu | 8 Iu | 0.2 / 0.2% | 29.6% (hd_settle_small) |
| S0 | Cf 20 and inputs 29 units of 8.6u | 6 Iu | 12 Iu | 18.7 / 18.4% | not measured |
| S1 | Cf 20 and inputs 29 units of 8.6u | 6 Iu | 12 Iu | 18.7 / 18.4% | not measured |

The OTAs draw 96 Iu in all, and the bias lines, the reference, the clock and the calibration take
the rest of the supply power. S0 and S1 run at 6 Iu, one less than the other summer, because power
at tt read 7.08 uW against 7 uW once the ramp copy was cascoded, and each of them drives the 1 pF
load only in the second half of its slot after settling for the first half. The slewing figures are the worst of tt and
slow with the bias 6% low. The output summers' own settling bench (settle_s) finds that this is not
enough: when the multiplexer joins at mid-slot, the 1 pF load still holds the other summer's sample,
and the charge sharing pulls the summer's output about 40% of the way towards it. The 6 Iu OTA then
slews and settles again in 7.8 us and is still moving at the end of the slot (failure 62).

**Half-unit cell.** The half-unit cell of the trim DAC is off in every calibration window and on once
the code is frozen. The search keeps the largest code whose current stays below the target, and the
final current of 11.5 + code units lies within half a step of it. With the half unit on during the
windows, as first planned, a target of 32.4 units ends at 31 units, 4.3% low.

**Output multiplexer.** S0 and S1 leave their sampling slot at vcm. The multiplexer joins a summer to
the 1 pF load only in the second half of its own slot (ma and mb, while clk is low), so the summer has
settled first and the load carries the previous sample meanwhile. The output is then a 64 kS/s
sample-and-hold stream delayed by half a slot, and THD is measured on the continuous waveform.

**Summers.** R, S0 and S1 are offset-compensated: in the sampling slot the OTA sits in unity gain
through a T-switch and the outer plate of Cf is parked at vcm, so the transfer slot gives
vcm + sum(Ci/Cf)(vi - vcm) with the offset cancelled. A sampled input whose bottom plate returns to vcm
in the transfer slot gives a positive coefficient; a negative coefficient samples the other side of
the differential input. The three summers are generated from the coefficient counts by
`python -m atrimscfilter.design` (template in `atrimscfilter/netlist.py`).

**Coefficients.** The quantized design has b = 20, c1 = 7, c2 = 2, e0 = (3, 18, 8) and e1 = (11, 16, 2)
units on Cf = 20 Cu: 0.056 dB of ripple and 46.8 dB of attenuation, with a 5-sigma Rayleigh bound of
0.085 dB and 44.4 dB. The swing rule over the whole 0 to 32 kHz input band holds b at 1.0, and so the
noise power gains (R 1.46, H1 1.44, H2 1.61, H3 0.80, H4 0.17, H5 0.01, S0 and S1 1.0) are higher than
the plan's, which came from a 1/10 grid fit.

**Rayleigh bound.** The bound follows "Analog CMOS interpolator filters with optimum pole-zero
allocation (2007), section 1.5": |H| plus or minus 5 standard deviations of the Rayleigh-distributed |dH|,
for an independent 0.1% error on every coefficient ratio. At each frequency the deviation stays
inside it with probability 0.995 (its eq. 1.47), not the 0.9999994 of a Gaussian 5 sigma, and over a
whole band the worst frequency passes the bound less often. In a 20,000-trial Monte Carlo with seed
1, 0.225% of trials exceed the 0.0849 dB passband bound and 0.075% fall under the 44.418 dB image
bound. tests/test_rayleigh.py requires between 0.02% and 0.5% of trials beyond each bound, so a
ratio sigma or a sigma count off by a factor of two fails it.

**Clock generator delays.** The non-overlap and early-phase delays are an inverter slewing into a MIM
capacitor, in two taps per phase, instead of chains of kit delay cells. See failure 4.

**Calibration timing.** The search applies the MSB trial at the first clock edge after reset release,
waits three cycles, and then holds each later trial code for one cycle before its window, instead of
waiting eight cycles and holding every code for four. The ramp copy sits on its own light line
(vbr), which settles within a slot for the small steps of the later bits. The MSB step from the reset
code (30 to 46 units) is the exception: held one cycle, its window started 2.6% low and took 0.55%
less charge, so the MSB is now held for four cycles. With this sequence the cal bench at tt gives the
same currents at the start of every window as with the old four-cycle hold, within 0.07%. The search
finishes at 17.4 cycles (0.281 ms), and the whole-circuit benches measure from 0.344 ms over 0.5 ms,
so that each whole-circuit run simulates 0.85 ms instead of 1.27 or 1.77 ms. A project row requires
cal_done within 19 cycles (0.31 ms).

**Multitone window.** The multitone is measured over 0.5 ms, half a period of its 1 kHz tone, so each
tone's amplitude comes from a least-squares fit of the 32 output samples to a constant, the three
tones and their images at 32 kHz minus each tone. The fit refuses a window with fewer samples than
unknowns or a badly conditioned set of frequencies.

**Drawn half-delay cell.** The H1 to H3 cell is drawn by `layout/half_delay.py` from the kit's
PCells, at the schematic's fixed sizes (nt = 7), 276 by 149 um. Ci of both sides is one
common-centroid array of 7u units in columns ABBAABBA with a ring of 26 dummies tied to vss, the
input pair is interdigitated in one row (seven fingers a side cannot share one centroid there), and
the mirror devices of one unit size sit side by side. The three reset switches of the common-mode
feedback sit with its other switches, and the rst track stays in the clock channel below them, where
the extraction finds no coupling from it to either virtual ground. The schematic carries no
wire-load estimates, since the extraction supplies them, and LVS compares the layout with it
directly. The cell is signed off alone in signoff/half_delay.toml with its extraction on 52 Cu per
side. In the whole filter its `layout` key makes signoff extract the GDS, match it and simulate the
extracted netlist (flat, 337 coupling capacitors, 143 MOS of which 40 are charge-injection dummies)
in every bench that instances half_delay. The stability bench keeps its own copy of the cell's loop
with estimated wire loads, because it breaks the loop inside the cell.

**Real-number model.** The model in model/ is a slot-level SystemVerilog model with `real` signals,
one module a cell. Each transfer is a step from the cell's reset value to its charge-transfer target,
scaled by the static gain (1 - gain_err) / (1 + 1/(a0 beta)), with slewing at the measured slew rate
and then an exponential with tau = cload/(beta gm), both scaled by the calibrated master current. The
search is rtl/cal_sar.sv itself, driven by models of the reference and DAC, the ramp and the
comparator. The model bench (command bench `model`) takes every parameter from block decks in
benches/model/ at the same corner: a0 and gm of a bare OTA of each tail, gm, slew rate, time constant
and static gain of each class in its own cell on its real load (the H1 to H3 cell extracted), and the
DAC's current at codes 0, 16 and 31 with C_cal. The DAC's base is taken end to end (i_code0 over the
LSB), not as the designed 30 units, because at fast its output mirror compresses the span and a base of
30 leaves points 4.2 LSB off the fit, against 0.15 LSB end to end.

**Model agreement.** The transistor figure of model_agree is the filter core at its calibrated bias:
filter_core with the clock generator and the bias lines, fed a master current of exactly C_cal vref / T
at the corner's MIM, with the 2 kHz tone of the tone bench, for 0.4 ms. The whole-circuit tone run
would cost 0.85 ms with the calibration. The model runs the same sampled input at the same bias, and
the gain of the transistor samples against the model's samples is fitted (scale and offset) over
0.2 to 0.4 ms. Windows that started earlier read up to 0.2 dB off, because the transistor outputs start
with an offset of about 10 mV that settles over the first 0.15 ms (failure 63).

## Block interfaces

| line | meaning |
|---|---|
| imaster | the trim DAC sinks the master current (1 Iu = C_cal vref / T, 48 nA) out of it |
| vbr | PMOS gate line of the ramp copy, 1 Iu per 2u/10u finger, lightly loaded |
| vbn, vbp | NMOS (1 Iu per 2u/20u finger) and PMOS (1 Iu per 0.3u/15u finger) mirror lines of the OTAs |
| vcn, vcp | cascode gates of the OTA tails and of the PMOS cascodes |
| sa, sb (and n) | slot A and slot B phases, non-overlapping |
| sae, sbe (and n) | early phases for the virtual-ground switches |
| ma, mb (and n) | output multiplexer, second half of slot A and of slot B |
| rst | reset of the common-mode feedback, active high (rst_n inverted at the top level): holds every OTA's outputs at vcm |

## Failures and fixes

1. **Mirror ratios off by about 35%.** A 2 um finger of the kit's MOS carries about a third less per
   um than an 8 um one, and a single wide finger carries far less than its fingered equivalent. Every
   mirror and DAC device is built from fingers of one unit size.
2. **Tail current 9% high at tt.** A 20 um long NMOS still gains 0.35 to 0.4 per volt of Vds. The tail
   is cascoded, with a vcn line made by a diode stack so that the tail sees the diode's own Vds.
3. **Tail current 12% high at fast with a wide-swing cascode.** At ff and 125 C vbn is only 0.108 V,
   too low for a cascoded diode. The diode-stack vcn line replaced it.
4. **Output cascodes could not use vcn.** The lowest output level at slow would have been 0.35 V. The
   sinks are self-cascoded.
5. **vbp line 24% high.** Its unit sink was unscreened at 0.8 V of Vds. It is cascoded.
6. **Common-mode loop gain wrong below 100 Hz in the stability bench.** The 1 GH loop-break inductors
   leaked into the loop. They are 1 TH.
7. **Settle bench common mode took over ten frames.** The cmfb node carries 1.3 pF of gate against
   55 fF refresh capacitors, so the CMFB converges slowly. The bench starts in slot A with the outputs
   initialised at vcm.
8. **Static gain error of 0.2 to 0.5% at 125 C.** The NMOS gds/I is about 0.5 per volt even at
   L = 2 to 4 um, so A0 is 61 dB hot. Not fixed: the linear tail is under 1e-4 and the error is well
   inside the passband and interpolation rows. Gain boosting on the NMOS side is the fix if a row needs it.
9. **Common mode 25 mV low at fast, drifting 24 mV within a slot.** Gate tunnelling of the L = 20 um
   sinks on cmfb against 55 fF refresh capacitors. Open.
10. **vbp and vcn take 80 to 95 us to settle at fast.** Only vbr must settle during calibration; the
    OTA lines have settled before the measurement window. Open.
11. **An NMOS DAC diode at 1 nA per unit had 6 mV of Vgs at fast and 125 C.** The DAC units are PMOS on
    the reference's own mirror gate, with one NMOS 1:1 mirror at about 1 Iu into imaster.
12. **Source-switched DAC units leaked 0.6 nA per open switch at fast.** The unit gates are switched
    through pass and park devices.
13. **Start-up kick device leaked 10% of the core current at fast, and a second stable state appeared
    when it sourced into the resistor node.** The kick device is thick-oxide and pulls to vss.
14. **adc_bridge with in_low below in_high gave an unknown level between them**, so Icarus saw two
    rising edges per clock and the search ran twice as fast. One threshold is used.
15. **Comparator kickback dipped both inputs by 220 mV.** Weak tail, a wider attach switch, mirrored
    switches on the vref side and a sampled vref MIM that floats like C_cal.
16. **PMOS switches with wells at vdd leaked 90 pA/um into the ramp at fast.** Their wells sit at vref.
17. **The rhigh reference spread 1.77 to 1 and pinned the code at 0 at fast.** The reference uses rppd
    with a long NMOS whose Vgs tracks the resistor, and K = 64 centres the codes.
18. **ivlng cannot be started again by `reset` in one ngspice session.** The rounding sweep runs one
    calibration per run.
19. **`{vdd}` is not substituted inside `.control`.** Decks read the supply from v(vdd) or use fixed
    thresholds.
20. **Coefficient arrays in a file of their own were refused by sign-off**, because a cell's file must
    hold every subcircuit that the cell uses. The generated summers carry their unit capacitors inline.
21. **The whole-circuit operating point failed** (gmin and source stepping): the kit's dfrbp latch
    passes a bifurcation near 0.3 V of supply. The benches ramp the supply from zero with tight
    tolerances (reltol 1e-4, abstol 1e-13, chgtol 1e-16) and relax them at 8 us.
22. **5 ns clock edges stalled Newton at the kit cells' clock inputs** (time step too small at the
    first falling edge). The whole-circuit benches use 20 ns edges, still through 1 kOhm.
23. **d_cosim lowers trtol to 1 for the whole transient.** The benches set xtrtol = 7.
24. **A chain of ten kit delay cells cost about 1,500 time steps at every slot edge**, each fast stage
    about seven, and the whole circuit ran at 4.6 s of CPU per simulated microsecond. Inverters slewing
    into MIM capacitors give the same gaps (2.3 ns at fast, early phases 1.05 ns ahead) with 870 steps
    per slot in all.
25. **A tran step of 1 ns made a 66 us clock run take minutes**, because ngspice limits the largest
    step to the print step. Decks give a large print step and, where needed, an explicit largest step.
26. **Fixed-point searches in the design code missed the targets** (0.113 dB, 42.3 dB) when the taps
    followed c1 and c2 in single steps. For each recursion near the rounded one, b is taken from the
    swing, the taps are refitted by minimax with the quantized recursion fixed, then rounded and
    improved by single steps.
27. **The unweighted minimax on the grid dropped c2 to 1 and e12 to 0.** The error is weighted by the
    targets (0.1 dB and 45 dB).
28. **The Rayleigh sigma read 17 to 26% low** against a 4,000-trial Monte Carlo, because the error of b
    moves the deviation in line with H. The standard deviation of the deviation's magnitude is computed
    from its 2 by 2 covariance, within 5% of the Monte Carlo.
29. **The slow-corner tone transient stalled at 234 us** (time step too small at a slot edge, worst
    node vcm), while the other corners ran on. vcm reached the switched capacitors only through the
    reference's 10 kOhm, so every phase edge kicked it. A 1.9 pF MIM decouples vcm inside the top level;
    the same run then went past 400 us.
30. **The search's flow added three hold-repair delay cells**, one on the reset input, because the
    input minimum delay is 0. Setup slack is large at 64 kHz (12.5 us at slow, 5% derate); the worst
    hold slack is 0.12 ns at fast, from the routed layout with the flow's extracted parasitics.
31. **The bias reference did not start in the whole circuit at tt and slow.** With the supply ramped
    in 5 us, the tone bench drew 0.76 uW and its gain was -18 dB at tt, while fast (where leakage
    helps) gave -0.08 dB. A 400 us run of the whole circuit at tt with the reference's nodes saved
    showed two causes. The ramp couples ng up to 0.25 to 0.53 V through the large gate of xp2, so xs3
    held the kick node st near 0 and the kick never fired; the core then crept up on its own and
    reached its current only after some 40 us. Worse, the vcn line took its current from a vbp unit
    while the vbp line's cascode had its gate on vcn, so with both lines off neither could start
    (vcn stayed at 2 mV and vbp at 1.15 V to the end of the run). The vcn line now takes its current
    from a vbr unit, and the kick is released by the core current (see 32). The start-up bench passed
    before because the lines started there from the ramp's coupling. It now holds the whole circuit
    under reset, with every OTA on the lines and the search's reset code, after a 5 us and a 1 ms
    supply ramp.
32. **A kick cleared by a copy of xm1 relaxed as an oscillator** while its pull-up was gated by ng
    alone. The kick overshot the core current to about 3 uA, ng then fell to 0.23 V as praw
    recovered, and the pull-up, now strong, set the kick again every 30 us or so. A pull-up with its
    gate at vss alone then left a second stable state at fast in the cal bench's operating point
    (the kick on, praw pulled low, so that ns could not rise, and ng at vdd), with every unit current
    four to five times too large at -40 and 27 C. The pull-up is now two 0.15u/100u PMOS in series,
    one gated by vss, which limits it to a few nA, and one gated by ng, which lets st go in that
    state. A code step of the search still dipped the core current far enough at fast and -40 C to set
    the kick, and the calibration then oscillated. A 1 pF MIM from st to vdd fixes that: the ramp
    lifts st at power-up, and a short dip must charge it for tens of us before the kick can fire. The
    core then settles within 9 to 19 us of a 5 us ramp (startup bench), and the cal bench calibrates
    at every corner and temperature.
33. **Output noise over the limit (first attempt).** With the noise bench's phase nets fixed, the
    estimate reads 437 uVrms at 27 C and 480 uVrms at 125 C (noise bench, tt), and the summers R, S0
    and S1 give about 70% of the output noise power. Folding sources of 0.7u/20u fingers (gm/I near
    10 /V instead of 19 /V), with the vbp diode cascoded from vcp and the vcp replica moved to match,
    brought the estimate to 407 and 442 uVrms with every settling and stability figure held (settle,
    hd_settle_small and stability benches at tt, slow and fast). The same noise deck with the folding
    sources made noiseless reached only 356 and 368 uVrms, so the folding sources alone cannot meet
    the row. The change is not in the design yet, because its 14 um2 vbp fingers also set every OTA's
    supply current against C_cal*vref/T and have not been run over the mismatch seeds. Capacitance
    and current in the summers are the next lever.
34. **The kit's divider latch flipped at a clock edge, and ngspice stopped with a time step too small.**
    The slow multitone stopped at 171.875 us, and later runs at 203.125 and 234.375 us, each at a
    clock edge with a time step of 2.5e-19 s and the trouble placed at vcm, whatever the tolerances,
    iteration limit or integration method. A run at fast that went on showed the divider's flip-flop
    toggling while the clock was still at 0.14 V, in the first 2 ns step after the edge's
    breakpoint, and the output then ran one sample early (THD -34 dB). Every failing edge was one
    without another breakpoint just before it, so that its first step was 1 to 2 ns long, while the
    edges that meet the input's track pulse started with steps of 50 ps. The whole-circuit benches
    carry a marker source, joined to nothing but a resistor, whose breakpoints fall just before every
    clock edge.

35. **The small half-delay cell's last microsecond moved 0.0107% at fast** (hd_settle_small bench),
    against 0.0095% before the vcn line took its current from vbr instead of vbp. The vbr unit
    copies the master at a larger Vsd than the vbp diode sees, so the tail cascodes sit at a
    slightly different level. Open: the row is listed in signoff/pending.
36. **The cal bench cost about a minute of CPU per run** because its 20 ns print step capped every
    time step at 20 ns over 340 us. A 100 ns print step gives the same codes and bias errors (tt,
    every temperature, within 0.001%) in 0.4 minutes.
37. **A 1 us largest step in the whole-circuit benches let the slow tone stop** at 578 us with a time
    step too small (trouble at vcm), in a clean-clone CI run, and saved only 3% of the time steps. The
    benches keep the 0.5 us print step.

38. **The noise bench's operating point had every output near 0.8 V.** The common-mode feedback node
    and, in the hold slot, the virtual grounds are joined only through capacitors, so .op left them
    where gmin put them, and the summers' hold noise was taken from the sampling loop scaled by
    1/beta. The bench now holds each output common mode at vcm through a noiseless behavioural servo
    and 100 MOhm, and simulates a second copy of every cell in its hold slot with 1 GOhm from each
    output to its virtual ground. Through 1 TOhm, gate leakage moved those nodes by volts (outputs
    at 0.22 V). The hold figures are integrated from 1 kHz: below it .noise shows the random walk of
    the floating virtual ground's leakage (2 mV at 125 C), which a slot of 15.6 us never builds up,
    and the offset stored one slot earlier cancels the rest. With the old OTA the estimate became 404
    and 477 uVrms (27 C and 125 C).
39. **Larger summer capacitors alone gave little.** With the old OTA, summers on a unit 1.5 times
    larger lowered the estimate at 125 C from 477 to 430 uVrms, and twice as large to 403 uVrms,
    because a summer's hold noise is set by its OTA's noise factor, its feedback factor and the next
    stage's load, and only its sampled noise falls with its own capacitors.
40. **OTA noise at the same current (attempts).** Folding sources of 0.5u/30u to 0.5u/40u reached
    389 to 394 uVrms at 27 C (old noise bench) but slewed 0.15 to 0.4 points slower, and at 125 C
    their gate current took about 11% of a 1 Iu vbp line. Shorter sources (0.3u/12u) slewed slower
    from channel-length modulation. A vcp replica equal to the source unit left 25 mV of source
    margin and slowed the slew. Wider or longer input pairs either slowed the slew at slow or made
    the small cell's last microsecond worse at fast. Sink tops at 5u per finger tripled the gain
    error. The design keeps 0.3u/15u sources with a 4 Iu vbp line whose diode is cascoded on vcp.
41. **ngspice kept the whole-circuit runs at their start-up tolerances.** An `option` command after
    `stop` and before `resume` did not change a running transient: runs with reltol 1e-3 and 2e-3
    there took exactly the same 21,736 iterations over 72 us. So every whole-circuit run had used
    reltol 1e-4 throughout. Reltol 1e-3 from the start halved the iterations, but read a THD of
    -24 dB at tt and stopped three of six runs with a time step too small. Trapezoidal integration
    at reltol 1e-4 took a quarter fewer iterations than Gear and gave the same figures within the
    run-to-run scatter (slow image 50.59 dB, multitone passband 0.126 dB at fast, interpolation
    error -38.8 dB at tt), in 17 to 18.5 minutes a run instead of 26 to 29.
42. **The H1 to H3 class at 6 Iu slewed for 39% of the slot** on its new 52 Cu load at slow (settle
    bench). At 7 Iu it slews for 33.4%.
43. **Output common mode at the largest swing shifts 5.3 mV at slow** (settle bench, row
    hd_cm_swing, 5 mV allowed) with the new folding sources, against 3.5 mV before. The output common
    mode sits 7.2 mV above vcm with the input at vcm and 1.9 mV above it after ten hold slots at
    0.21 V per side, while cmfb moves by only 0.3 mV, so the shift is in the charge that the sense
    capacitors keep, not in the sinks' operating point. Three attempts on the schematic, each a
    settle run at slow: the first cut with complementary join switches read 5.30 mV; giving the PMOS
    cascodes 25 mV more headroom (vcp replica's bottom device at 17.5 um) read 5.29 mV, so the
    cascode is not the cause; join NMOS sized as the PMOS (0.3u/0.3u) to balance their channel
    charge read 5.42 mV, so the switches' charge is not the cause either. The design keeps the first
    cut. With the extracted cell in place of the schematic and its wire estimates, the shift reads
    2.53 mV at slow (1.51 mV at tt, 0.59 mV at fast), so the row is met: the common mode at vcm
    hardly moves (7.17 to 6.77 mV at slow), while at the largest swing it rises from 1.87 to
    4.24 mV, closer to its value at vcm. The schematic's six wire estimates had put the charge
    balance of the outputs and virtual grounds off by more than the drawn wiring does.
44. **A cascoded ramp copy was not adopted.** Holding the ramp copy's drain at the master's level
    took ramp_charge to 0.19% at tt and 0.40% at fast (the rest is drain-edge leakage at 125 C), but
    the cal bench's worst bias error rose to 6.90% at slow and 6.58% at fast, because the copy's old
    error had cancelled about 1% of the OTA lines' own error (4.0% above the master at fast). The
    lines' error has to be budgeted first. Once it was, the cascode was adopted (failure 54).
45. **The OTA tail cascode cannot be screened at slow.** At slow the tail node sits at 0.262 V,
    below vbn (0.277 V), so no cascode with its source held at vbn saturates however wide it is.
    Saturating it needs the bottom device's drain near 0.18 V, which costs about 4.5% of tail current
    at slow and more at fast, where vbn is only 0.10 V. The tail carries 1.5% less at slow, which the
    bias budget has to hold.
46. **The first drawing failed DRC** on the switch and capacitor details: poly too close to the
    dog-bone Activ of 0.15 um devices, TopMetal1 straps narrower than 1.64 um, TopVia2 short of
    enclosure at the bar ends, pSD gaps between PMOS switches and Metal1 pads under minimum area.
    The script draws each of them to the rule now.
47. **The first drawing had a 0.55% gain error at tt** (hd_drawn bench, extracted). In hold, any
    wiring from an output to the virtual ground it feeds takes charge from Ci, about 0.1% per fF;
    the outn track ran beside the vgp track in one channel (9.6 fF). The channels are reordered,
    the side risers sit 2 um apart and a vss track shields vgn, and the error is 0.027% at tt.
48. **The extracted cell drifts over the hold slot** by 19.8 uV at tt and 80 uV at fast over the
    last 8 us (hd_drawn bench), against under 0.1 uV for the schematic, so the tail at fast reads
    0.0080% of its 0.01% limit. The virtual grounds couple unevenly (vgp 6.9 fF to vbn against
    0.15 fF on vgn). Moving the vbn track away from vgp put vgp next to the clock wiring and made
    the drift worse (116 uV at fast), so it was reverted. The cause is open. With the larger vbn copy
    the tail at fast reads 0.0086% (hd_drawn bench, extracted, with the two output reset switches).
49. **The whole circuit's supply current under reset crept at tt.** After the 5 us ramp it rose
    by 4% (3.50 to 3.65 uA) over about 1 ms, so the startup bench read 478 us against 200 us for
    startup_lines. Under reset the slot divider stops with slot B on, so the cmfb nodes of H1, H3
    and S0 (refresh phase) and the joined pairs of the others float on their capacitors. cmfb sat
    10 mV below vbn and rose with leakage, the outputs stayed near 1.1 V, and the folding sources,
    now in strong inversion, ran in triode with a current that followed the drift. The lines
    themselves were flat after 100 us. Three attempts, each with the startup bench's 5 us ramp at
    tt: tying cmfb alone to vbn under reset gave 111 us, with the outputs still wandering on the
    sinks' and sources' mismatch; tying cmfb to vbn and the outputs to vcm gave 34 us, but the
    tone bench at fast then read a THD of -67.3 dB against -77.6 dB before, because at reset release
    (10 us) vbn still stood at its start-up overshoot (0.37 V against 0.096 V), cmfb kept it, and
    the outputs sat near vss until 0.2 ms and recovered only by 0.45 ms. Releasing reset at 40 us
    instead did not help enough, since the calibration's bias steps move the common mode by up to
    0.1 V anyway. The design keeps only the output ties: three minimum NMOS switches became two, on
    a new rst line, which hold the outputs at vcm so that every folding source stays saturated, and
    cmfb floats as it did before, so the outputs recover after release as they always have (-274 to
    +350 mV at 25 us, -58 to -27 mV at 225 us at fast, against 0.04 V railed with the cmfb tie).
    The supply current is flat after 29 us at tt (debug run with only the 5 us ramp). A long reset
    still lets cmfb drift with leakage, so the outputs may take longer to settle after it.
50. **Larger vbn mirrors moved the tails.** With the vbn diode and the vbp line's sink built as eight
    2u/40u strings (640 um² each, half the mismatch), vbn rose by 0.8 mV at tt and 1.3 mV at slow,
    because a string needs slightly more Vgs than one 2u/20u unit. The tails, which are single units,
    then carried 1.7% more at tt and 3.6% more at slow (operating point at the target Iu). Only the
    vbn copy became strings, of the ramp copy's own form, and the NMOS pair keeps 160 um².
51. **A stacked vbp diode shifted the sources by -1.2%.** Eight 0.3u/30u strings (72 um², 2.4u per
    device) would cut the diode's share of the mismatch from 0.8% to 0.6% at slow. The sources then
    carried 1.2 to 1.3% less against the copy at slow and tt and 0.5% less at fast, because the
    string's lower half works at less Vsd than a source, and a 14u lower half overshot to -4.6%. The
    diode stays one row of 0.3u/15u units.
52. **A larger comparator latch did not narrow the decision spread.** With the latch pairs at 2u/0.5u
    instead of 1u/0.13u, the flip levels of the ten slow seeds still ranged from -13 to +11 mV
    (cal bench), so the spread does not come from the latch's threshold mismatch. The latch is back at
    its old size, and the cause is open.
53. **The larger vbn copy slows vbr.** Its 320 um² of gate raised the worst drift of the copy current
    within a window from 0.30 to 0.55% at tt (the second window, one cycle after the 8 LSB step), and
    ramp_charge there from 0.33 to 0.37%. The bias error gained more than this costs.
54. **The cascoded ramp copy alone left ramp_charge at 0.38% at fast** (cal bench: 0.38% at fast,
    0.22% at tt and 0.12% at slow, bias_trim 3.24%, 3.18% and 3.12%). With the drain held, the
    strings' drain edges still leaked about 190 pA from their vdd well at 125 C, because a
    sg13_lv_pmos drain edge leaks in proportion to its width and reverse bias, not its drain area,
    and the lower halves' drains still sat 0.3 V below the well. The lower halves now sit in a well
    on the strings' midpoint (see Ramp copy).
55. **Lower halves in their own well raised the copy by 7%.** At 10u they lost their body effect,
    and with a fixed master current the copy carried 6.7% more at tt and 7.3% more at fast. Built
    the same way in the vbn copy, this held the bias, but the codes at fast fell to 1 to 4 over the
    seeds (dac_span margin 2 LSB, ramp_charge 0.11%). The lower halves are 11.2u long.
56. **Cal bench seeds stopped with a time step too small** while the comparator resolved a ramp a
    few mV from its flip level (fast seed 10 at 273.4 us, slow seed 8 at 132.8 us, and with xtrtol
    7 alone slow seed 3 at 273.4 us, 3 mV above vref). Newton failed however small the step, and a
    higher iteration limit did not help. With the whole-circuit benches' abstol (1e-13) and chgtol
    (1e-16) and xtrtol 7, every seed runs at every corner. A seed that decides within a few mV can
    change its code with the step control: slow seed 9 read 3.11% and then 1.29%.
57. **The tone bench stopped at slow with the extracted cell.** In the clean-clone CI run of 6f16245
    ngspice stopped with a time step too small at 0.5156 ms, 7 ns after a clock edge, and a looser
    abstol and chgtol only moved the stop to 0.5703 ms (tone bench, slow). A 1 TOhm shunt at every
    node (rshunt) lets it finish on the previous commit: THD -69.3 dB and 50.5 dB of image
    rejection at slow. Gear integration was still running after 25 minutes of CPU, over the run-time budget. The shunt adds
    at most 1.3 pA to a node, about 10 uV over a slot on a 0.9 pF Ci and 0.001% of the charge on
    C_cal, and the multitone bench takes it too.
58. **Power at tt read 7.08 uW** (tone bench, CI run of 6f16245) against 7 uW, after the ramp copy
    was cascoded: its level shifter drew 1 to 2 Iu in each of two branches. The level now runs at a
    quarter Iu, and S0 and S1 at 6 Iu instead of 7, which leaves the noise estimate at 384.2 uVrms at
    125 C and both loops' phase margins unchanged (noise and stability benches, tt).
59. **The early phase led by 0.96 ns at ff, 1.32 V and -40 C** (clockgen bench at that crossing),
    against 1 ns. The short delay taps were 16u by 16u MIM caps (0.38 pF). At 17u by 17u
    (0.43 pF) the lead is 1.048 ns there and 1.141 ns at fast, with the gap unchanged.
60. **The clockgen bench then failed its operating point** at ss with bcs passives. A standing
    supply left ngspice to solve the divider and the delay loops at once, which at ss and -40 C
    had already needed its last-resort method, and 17u taps did not converge where 16u and 18u
    did. The bench now ramps the supply from zero in 20 ns, as the whole-circuit benches do, with
    the same figures at every corner.
61. **The whole-circuit runs take about 25 minutes of CPU in CI.** Looser tolerances (reltol 1e-3)
    spoiled the THD, a maximum step of 2 us instead of 0.5 us saved nothing (52,509 against 51,892
    time points, tone at fast), since the clock edges set the step, and a sign-off on six cores
    instead of eight gave 25.7 minutes for the longest run against 25.4, and the final CI run of
    18ea1f3 read 28.3 minutes and 216.8 core-minutes with the same decks. The extracted half-delay
    cell adds 58 MOS per cell, since its fingers are not merged. Listed as ci_budget.
62. **The output summers miss their settling budget.** settle_s (S0 and S1 through the multiplexer onto
    1 pF that holds the other summer's sample, bias 6% low) reads 0.87%, 0.36% and 1.85% of change
    over the last microsecond at tt, slow and fast against 0.1% (schematic). The multiplexer joins at
    mid-slot, the charge sharing pulls the output about 40% of the way to the old sample, and the
    6 Iu OTA ends 0.3 to 2.7% short. The whole-circuit rows hold (interpolation error -38.5 dB at
    fast), so the error is a fixed linear share of each sample that the designed response does not
    hold. A seventh tail unit, an earlier join or a buffer on the 1 pF are the fixes; none is built
    yet, and the row is listed as s_linear_settle.
63. **The first gain windows of the model bench disagreed with each other.** On the filter core at tt
    a 2 kHz fit over 0.125 to 0.25 ms read +0.21 dB against the designed output, over 0.15 to 0.3 ms
    -0.001 dB, and from 0.2 ms on -0.015 to -0.018 dB. The transistor outputs start 10 mV off and the
    offset settles over the first 0.15 ms. The bench fits the transistor samples against the model's
    own from 0.2 ms to the end of the 0.4 ms run.
64. **The filter core's deck found no filter_core.** A command bench gets only the listed cells in its
    netlist, and filter_core is a level above them. The bench includes circuits/filter_core.sp after
    the deck's title.
65. **The model's search never left reset.** rst_n was declared with an initial value of 0, so it had no
    falling edge and cal_sar's asynchronous reset never fired; every output was unknown. rst_n now
    starts unknown and is driven to 0 at time 0. Icarus 13 has no associative arrays, so the parameter
    file is read into two parallel queues.
66. **The mismatch record with finite-gain cells went past the Rayleigh bound's coverage** (1.15% of
    4,000 trials beyond 0.0849 dB against 0.5%). The bound leaves out the static gain error of the
    cells (about -0.006 dB at a0 of 1e4). The record judges the trials with ideal cells against the
    bound (0.275% beyond) and prints those with finite gain beside them.
67. **No slip of the common-mode sense capacitors fails stability_cm with a figure.** In the stability
    bench's reset loops the sense capacitors are the only AC path from the outputs to the common-mode
    node, so taking them off cmfb (both on vbn, or on the refresh capacitors' plates) leaves no 0 dB
    crossing and voids the run, which is no catch. The sink-gate slips that keep the path (cmfb on the
    top devices only, on the bottom sinks only, or on the tail with the sinks on vbn, and one sense
    capacitor on vbn) read 85 to 104 deg (schematic, tt), since the loop's other poles lie near 1 MHz,
    far above its 20 to 80 kHz crossing. The fault is listed as fault_cm_sense_gate.
68. **The drift at a frozen code reaches +8.4% and -11.3% at fast** (drift bench: calibrated at -40 C
    and run at 125 C, and the reverse; +1.9/-3.3% at tt, -1.1/-0.0% at slow, schematic). The DAC's
    output mirror runs its diode near 3.6 UT of Vds and its copy at about a volt, so its gain moves
    with temperature. No row holds it yet.
69. **The S-class fault's rerun of the model bench stopped at slow.** In the clean-clone CI run of
    40a9ddd the faulted filter core stopped with a time step too small at vcm at 0.172 ms (slow), so
    the row had no value there and signoff counted no catch, although tt and fast read -16.5% and
    -16.7% against -10%. The S-class rows now read a bench of the block decks alone (model_blocks),
    which catches the fault at slow too (-16.1% gm, -18.5% slew) and costs the fault's rerun about
    8 core-minutes instead of 33.5.
70. **More tail units alone do not settle the output summers in half a slot.** settle_s at fast with
    the S0 and S1 OTAs at 8 and 12 Iu (schematic, scratch copies of the bench) read 0.76% and 0.116%
    against 0.1%, from 1.85% at 6 Iu. After the join the summer moves 2.4 pF (the 1 pF load, its
    wire, Cf in series with the inputs and the sense capacitors) with a feedback factor near 0.4, and
    its pair already runs near 31 /V, so only current buys gm. Not adopted: twice the tail is about
    0.7 uW.
71. **An earlier join did not settle them either.** With the multiplexer joining at a quarter of the
    slot the row read 0.34% at fast (6 Iu) and 0.15% (7 Iu); at 0.35 of the slot 0.62% and 0.32%
    (settle_s at fast, schematic, scratch copies). The summer has not finished its own transfer at a
    quarter slot, so the kick meets a larger error and the extra time is spent slewing.
72. **A join for the whole transfer slot settles them only with a seventh unit.** With the
    multiplexer on for the whole transfer slot, as in the plan's timing table, settle_s read 0.062%
    at tt, 0.013% at slow and 0.258% at fast with 6 Iu, and 0.014%, 0.0035% and 0.089% with 7 Iu
    (schematic, scratch copies). The seventh unit on both summers adds about 4 Iu of supply, some
    0.23 uW at tt, which leaves the power row about 6.99 uW against 7 (an estimate, not a run). The
    output would also lose its held half slot, and its THD on the continuous waveform was not run.
    With the ramp branch off after cal_done (about 6.62 uW at tt) the seventh units would still take
    the power to about 6.85 uW, past the 6.65 uW that keeps 5% margin, so the design keeps the
    mid-slot join and the row stays listed as s_linear_settle.
73. **The trim DAC's units leak at ff, wcs and 125 C.** With 32 reference fingers the DAC read about
    4 units of current that no code switches, so the search found code 31 at ff, wcs, 1.08 V and
    125 C. It is most likely the unit PMOS drain-to-well junctions. Longer units barely helped (their
    Vsg rose 34 mV), so the offset is absorbed in the centring (26 fingers). Units with their lower
    halves in a well of their own, as the ramp copy has, would remove it.
74. **The first span bench printed code 16 at every corner.** Its search values were lost from one
    DC run to the next; the bench now sets them before the first run.
75. **The cascoded DAC mirror showed the reference's own drift.** At a frozen code the current fell 4
    to 5% from -40 to 125 C at the sign-off corners and 12% at ff with wcs passives, which the
    mirror's old gain had hidden. 195 um of rhigh (about 7% of the string, -2300 ppm/K) in the rppd
    string brings the drift bench to +1.8/-2.6% at tt, -0.65/-0.10% at slow and +0.89/-0.96% at fast
    (schematic). The ss, bcs, 125 C and ff, wcs, 125 C crossings still move about 8% with
    temperature, which only a change of the reference core would remove.
76. **The ramp replica leaked at fast once switched off.** A thin-oxide series switch and the 1u/10u
    replica sink left 29 of 75 nA running at ff and 125 C (16 and 8 nA). Thick-oxide devices cut the
    branch to 1.9 nA.
77. **The cal bench read the OTA currents before the lines had settled.** Its 50 us averaging span
    began 8.7 us after cal_done, and the currents read 0.38% below their settled value (0.6% with the
    ramp branch switching off). The run now ends at 380 us.
78. **The comparator's zero phase did not settle.** PMOS switches at vref on the 0.5 pF storage were
    still moving 7 us into the zero phase, and at 125 nA per side the preamplifier's time constant
    was about 1.9 us. NMOS zero switches, 250 nA per side with 1.75 MOhm loads and 0.3 pF of storage
    settle it.
79. **The sample switch's charge left +0.33 mV of offset.** A full-size dummy moved it to -0.29 mV,
    since only half of the switch's charge reaches its node; the dummy is half size (+0.15 mV at tt).
80. **The latch clock was high while cmp_clk was low.** Two inverters made the delayed clock; three
    give the right sense.
81. **Idle currents read before the comparator's first decision were 7.6 uA high.** Its SR latch can
    start metastable, since the operating point gives it no preferred state, so the cal bench reads
    idle currents only after cal_done.
82. **An auto-zeroed comparator stopped the whole-circuit runs.** A preamplifier (gain about 10,
    4u/1u pair, 1.75 MOhm rhigh loads, its bias on only in the strobe slot) ahead of the StrongARM
    latch stored its offset on two 0.3 pF MIMs in the first half of the strobe slot, and a local RC
    delay fired the latch about 2 us after cmp_clk. On its own bench the 3-sigma threshold over ten
    seeds was -1.0 to +1.4 mV around vref at the three corners, against -13 to +17 mV, and the input
    switches were found to set as much of the old spread as the pair (their resistance near
    threshold at 0.5 V turns the latch's kickback into a differential error). In the clean-clone CI
    run of f89545b, though, the tone bench at tt and slow, the multitone at slow and the cal bench at
    slow (seed 4) stopped with a time step too small about 2 us after a strobe, as the delayed latch
    fired ("trouble with node vref" at 0.1348 ms in the tone bench). The comparator is back to the
    plain latch and the spread stays open; a latch clock with a sharp edge from the cell's own
    logic, not an RC ramp, is the next step.
83. **Looser solver settings stop or spoil the whole-circuit runs.** On 0.1 ms of the tone bench at
    tt (SPARSE, reltol 1e-4, chgtol 1e-16) ngspice took 5,149 accepted and 1,874 rejected time
    points and 23,209 iterations, and device evaluation was 87% of its 328 s. After the supply
    ramp, 60% of the accepted points fall in the 25 ns after each rising clock edge and 19% in the
    25 ns after each falling one, where the divider, the phase logic and the switch drivers
    switch. On the same 0.1 ms, KLU saved 5 to 13%, chgtol 1e-15 about 23%, reltol 2e-4 about 20%
    more and reltol 5e-4 with chgtol 1e-15 about 52%. abstol 1e-12, trtol and xtrtol 14 or 25 and
    itl4 of 20 or 40 changed no time point, gear at maxord 2 took 25% longer, xmu 0.45 stopped at
    55 us, and a scratch copy of the kit's MIM model without its 55 mOhm series resistor gave the
    same points. On full runs every looser setting failed somewhere. Reltol 5e-4 and 3e-4 stopped
    with a time step too small at slow in the supply ramp (2.6 to 2.9 us). Reltol 2e-4 with chgtol
    1e-15 stopped five of six runs (tt at 0.14 ms, fast at 0.36 and 0.46 ms, slow at 2.8 us and
    0.21 ms), and the sixth, the multitone at tt, calibrated in 17.36 cycles but read 5.36 dB of
    passband deviation and -6.3 dB of interpolation error, against -43.7 dB at tt in the CI run of
    224c6bf. Chgtol 1e-15 alone stopped both slow runs (at 0.07 and 0.31 ms), and KLU alone the
    multitone at slow (0.42 ms). The whole-circuit benches keep SPARSE at reltol 1e-4 and chgtol
    1e-16, so a run still takes about 41 minutes of CPU on this machine (tone at tt, 40.7 minutes),
    against 25. The cal bench takes chgtol 1e-15 and steps of up to 500 ns, which moved bias_trim
    from 2.8221% to 2.8213% over its 42 runs and no other row by more than 0.004 percentage points,
    in two thirds of the time. ci_budget stays listed.
84. **KLU and chgtol 1e-15 slowed the start-up bench.** Its two whole circuits under reset, with no
    clock, ran 18 minutes of CPU without finishing at tt against 4.4 minutes with SPARSE and chgtol
    1e-16, so the bench is unchanged.
85. **KLU and longer steps in the block decks.** KLU raised the Newton iterations of the model's
    cell decks (cell_r at tt from 17,343 to 38,805, cell_s from 22,955 to 41,000) and saved nothing
    in the settle bench, whose time is 90% device evaluation, so no block deck takes it. A 200 ns
    largest step in the settle bench moved tail_pct at fast from 0.0085952% to 0.0083333%, so the
    half-delay settling benches (settle, hd_settle_small, hd_drawn) take 100 ns, which moved every
    row figure by under 2% of its value at the three corners (tail_pct at fast to 0.0085238%) for
    about a third of the iterations. The summer settling bench and the model's cell decks take
    100 ns and chgtol 1e-15 (s_slew_pct -1.46% to -1.55% at tt, the cells' time constants by up to
    1.2%, gain_agree_db at tt 0.02104 to 0.02096 dB) for 51 to 60% of the iterations, and the
    model's reference deck 1 us steps for about a third. The S-class fault still reads -16.4% to
    -18.6% of slew at the three corners against the +-10% row.
86. **The model's transistor figure cannot come from the tone bench's run.** Sign-off keys each
    figure to the bench that prints it: a command bench named tone that printed model.y left a row
    on model.y with no bench (signoff 1.6c, a toy configuration). The locked rows read tone.* and
    model.gain_agree_db, so the model bench keeps its own 0.4 ms run of the filter core (KLU, 16.3
    minutes at its slowest corner in the CI run of db0a3f0).
