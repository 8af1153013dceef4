# Gerspan

Gerspan is PLL clocking IP on IHP SG13G2. It makes the 3.84 GHz transmit clock of a serial-link PHY from a
150 MHz reference, with an optional 0.5% triangular down-spread at 32 kHz. The loop is a fractional-N
charge-pump PLL: a tri-state PFD, a current-steering pump with a 4-bit current DAC, a bleed and seven preset
taps, a passive third-order filter, an HBT LC oscillator with eight bands, and a pulse-swallow divider built
from a CML 8/9 prescaler and TSPC counters (N = 8P + S with P = 3 and S = 0 to 3). A MASH 1-1 modulator
dithers S around a mean N of 25.6. The control logic starts the loop, searches the band, presets vtune,
watches the lock and makes the spread, and an edge-by-edge Python model of the loop comes with it.

```
 ref 150 MHz --> PFD --up/dn--> charge pump + cp_buffer --> loop filter --vtune--> LC VCO, 8 bands --> out_buffer --> clk_out
        ^         | late            ^ icp code, preset tap                              | tank
        |         v                 |                                                   v
        +--- div <---- counters P=3, S <---- mc / pout ----> prescaler 8/9 (HBT CML) <---+
                          ^ s[1:0] (N = 24 + s)
   logic at ref_clk: registers, sequencer, band search, lock detect, MASH 1-1, spread
   bias: beta-multiplier core and bandgap-referenced V/R currents for every block
```

doc/datasheet.rst is the integrator's datasheet: ports and supplies, the figures at the three CI corners
with their runs, the registers, start-up, modes, calibration and its failure flags, the Verilog view and
the open rows.

## Results

Unless a row says otherwise, the figures come from the clean-clone CI run of commit a444d95 (empty HOME,
eight cores, nothing beside it), in which every bench simulates the prescaler extracted from its layout and
every other block on its schematic (transistors with junction areas and estimated wire loads). The model
rows come from the model bench, whose model takes its parameters from block runs at the same corner. The
prescaler-alone and layout rows come from the CI run of 991b34e, and `signoff run --release
signoff/prescaler.toml` on c89ea3f gave the same verdict. tt is 1.2 V and 3.3 V at 27 C, ss_hot is ss at
1.14 V and 3.135 V, 125 C with wcs passives and HBTs, and ff_cold is ff at 1.26 V and 3.465 V, -40 C with
bcs passives and HBTs.

The rows that the pump's UP level shifter moves come from the clean-clone CI run of 44d3c68 (empty HOME,
eight cores, nothing beside it), with the shifter built as a current-mode stage with rppd loads and the
bleed at 10% of Icp. Its spec check passed 48 of 50 items (3,064 s). The two that failed are pending:
phase_margin at ss_hot (54.98 deg) and divider_delay_spread at tt and ss_hot (4.83 and 6.86 ps against
4). The jitter row, whose MASH term runs the loop cycle by cycle on the pump's measured charge curve, is
met at the three corners and its stretch row is not. The verdict and the run's wall time are under Cost
of a run. Earlier runs are in doc/ci.rst.

| Figure | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Lowest band at 0.5 V (GHz) | at most 3.75 | 3.530 | 3.377 | 3.704 | vco bench |
| Highest band at 1.9 V (GHz) | at least 3.90 | 4.136 | 3.962 | 4.327 | vco bench |
| Smallest band overlap (MHz, % of a step) | at least 0, and 40% | 36.1, 60 | 27.5, 47 | 45.2, 74 | vco bench |
| Lock band and vtune for 3.84 GHz |  | 4, 1.30 V | 6, 1.47 V | 1, 1.51 V | vco bench (the oscillator's description) |
| Kvco at lock (MHz/V), its spread over 0.5 to 1.9 V | at most 10% | 83.7, 4.7% | 85.0, 3.0% | 81.5, 8.2% | vco bench |
| Vtune input capacitance (pF) |  | 0.71 to 1.52 | 0.60 to 1.41 | 0.81 to 1.59 | vco bench |
| Band held from 125 to -40 C and back: vtune's least distance to 0.5 or 1.9 V (V) | at least 0 | 0.57 | 0.43 | 0.39 | vco bench |
| Varactor peak across two terminals (V) | at most 3.63 | 3.27 | 3.17 | 3.39 | vco bench |
| HBT base-collector forward peak (V) | at most 0.4 | 0.14 | 0.07 | 0.23 | vco bench |
| Output buffer swing into 100 fF a side (Vppd) | at least 0.4 | 0.84 | 0.74 | 0.92 | vco bench |
| Ladder's largest tap error when pre_en falls after the shortest start-up (mV) | at most 1 | 0.0001 | 0.0000 | 0.0002 | vco bench, start-up run |
| Ladder: top tap's error at the end of the bias wait (mV), time to stay within 1 mV after pd (us) |  | -819, 2.05 | -1415, 2.44 | -400, 1.70 | vco bench, start-up run |
| Frequency step when the ladder's bypass opens (MHz) |  | -0.033 | -0.027 | -0.043 | vco bench, start-up run |
| Tank swing at band 0, vtune 1.9 V, Q = 10 coil (mV a side) |  | 211 | 160 | 260 | divider bench |
| Divider errors at 4.4 GHz on that swing, s changing every period | 0 | 0 | 0 | 0 | divider bench |
| Divider errors in the 5 mismatch samples at tt | 0 | 0, 0, 0, 0, 0 |  |  | divider bench |
| Modulus gate swing against the divide-by-2 latch (%) | at least 80 | 101.5 | 104.2 | 101.6 | divider bench |
| Div edge's delay over modulus histories, peak to peak, at 4.4 GHz and at the lock point (ps) | at most 4 at the lock point | 4.69, 4.83 | 6.79, 6.86 | 3.75, 3.78 | divider bench (4.4 GHz) and model bench (lock point), extracted prescaler |
| Prescaler alone at 4.4 GHz on 160 mV a side, mc changing every cycle: wrong periods | 0 | 0 of 50 | 0 of 49 | 0 of 51 | prescaler bench (extracted layout), CI of 991b34e |
| mc at the gating pair ahead of Q4 opening the gate, prescaler alone (ps) | | 326 | 77 | 499 | prescaler bench (extracted layout), CI of 991b34e |
| Prescaler DRC errors, LVS | 0, match | 0, match (145 devices, 8 ports) | | | signoff/prescaler.toml (layout), CI of 991b34e |
| Divider errors over 6 periods (the modulus-slip fault's run) | 0 | 0 | 0 | 0 | divider_short bench |
| Icp R1 at the default code (V) |  | 2.668 | 2.684 | 2.674 | bias bench |
| Bias start-up after pd falls (us) | at most 0.667 | 0.167 | 0.222 | 0.165 | bias bench |
| Bias output noise of ib_vco at 1 MHz, into a 4u/1u diode (pA/sqrt(Hz)) |  | 6.54 | 7.03 | 6.00 | bias bench |
| Pump UP and DN mismatch (%) | at most 5 | 0.51 | 1.38 | 0.63 | cp bench, CI of 44d3c68 |
| Reference spur (dBc) | at most -40 (stretch -45) | -53.8 | -54.0 | -51.7 | pump bench, CI of 44d3c68 |
| Smallest UP lead in lock over the modulator's extremes (ps) | at least 50 | 259 | 280 | 276 | pump bench, CI of 44d3c68 |
| Late margin over the largest locked lead (ps) | at least 50 | 390 | 474 | 225 | pump bench, CI of 44d3c68 |
| Late cases missed (both signs, slips both ways) | 0 | 0 | 0 | 0 | pump bench, CI of 44d3c68 |
| Kvco at the lock point: band table, the oscillator's description (MHz/V) |  | 83.6, 83.7 | 85.1, 85.0 | 77.8, 81.5 | model bench, CI of 44d3c68 |
| Pump charge slope near lock, DC UP current (uA), their ratio |  | 260, 256, 1.017 | 240, 230, 1.045 | 289, 287, 1.008 | model bench (PFD into the pump, schematic), CI of 44d3c68 |
| Pump charge's largest distance from a line over the locked offset plus and minus 400 ps (fC) |  | 0.98 | 0.73 | 0.85 | model bench (PFD into the pump, schematic), CI of 44d3c68 |
| Bandwidth, closed-loop -3 dB (MHz) | 1.6 to 2.4 | 2.05 | 2.08 | 2.01 | model bench (model, charge slope), CI of 44d3c68 |
| Phase margin (deg) | at least 55 | 58.25 | 54.98 | 61.28 | model bench (model, charge slope), CI of 44d3c68 |
| Bandwidth and phase margin from the DC current (MHz, deg) |  | 2.02, 58.5 | 2.01, 55.8 | 2.00, 61.4 | model bench (model), CI of 44d3c68 |
| Peak down-spread deviation (%) | 0.45 to 0.55 | 0.5002 | 0.5002 | 0.5003 | model bench (model), RTL spread, CI of 44d3c68 |
| Lock from reset, band search included (us) | at most 20 | 8.37 | 10.21 | 10.08 | model bench (model), RTL sequencer, CI of 44d3c68 |
| Random jitter 10 kHz to 100 MHz (ps), estimate | at most 1.5 (stretch 1.2) | 1.31 | 1.39 | 1.32 | model bench (model), CI of 44d3c68 |
| Jitter by source: VCO, pump and bias, filter, divider and PFD, MASH through the pump's measured curve with the divider's delay (ps), estimate |  | 0.72, 0.26, 0.05, 0.11, 1.05 | 0.91, 0.26, 0.06, 0.19, 1.00 | 0.68, 0.23, 0.04, 0.08, 1.10 | model bench (model), CI of 44d3c68 |
| MASH term through the pump's measured charge curve, and through a straight pump at its slope near lock (ps), estimate | at most 1.15 (the first) | 1.05, 1.03 | 1.00, 1.00 | 1.10, 1.09 | model bench (model), CI of 44d3c68 |
| VCO term by path: ladder, tail, tank (ps); pump term: common, private (ps), estimate |  | 0.68, 0.27, 0.11; 0.22, 0.14 | 0.81, 0.43, 0.14; 0.22, 0.15 | 0.67, 0.17, 0.07; 0.19, 0.12 | model bench (model), CI of 44d3c68 |
| Reference, assumed crystal, not in the total (ps), estimate |  | 0.051 | 0.052 | 0.051 | model bench (model), CI of 44d3c68 |
| Lock error over the last 64 cycles (ps) | at most 25 | 9.3 | 9.1 | 9.2 | loop bench, settling run, CI of 44d3c68 |
| First 5-cycle mean after the 0.3 ns step, from the settled value (ps); oscillator's offset at the model's start (MHz) |  | 58, +1.21 | 49, -3.47 | 35, +1.62 | loop bench, settling run, CI of 44d3c68 |
| Settling time to 25 ps after the step (us) |  | 0.58 | 0.65 | 0.30 | loop bench, settling run, CI of 44d3c68 |
| Drift of the settled phase over the last 64 cycles (ps/us) |  | 5.2 | 2.8 | 4.6 | loop bench, settling run, CI of 44d3c68 |
| Kvco at lock: preset trials' tap slope, the oscillator's description (MHz/V) |  | 93.8, 83.7 | 89.3, 85.0 | 89.0, 81.5 | loop bench, CI of 44d3c68 |
| Divider count errors, 10 periods on transistors | 0 | 0 | 0 | 0 | loop bench, transistor run, CI of 44d3c68 |
| Wrong-sign cycles, 11 cycles on transistors started in lock | 0 | 0 | 0 | 0 | loop bench, transistor run, CI of 44d3c68 |
| Power from both supplies in lock (mW) | at most 90 | 57.6 | 48.0 | 69.3 | loop bench, transistor run, CI of 44d3c68 |
| Current from vdd33 and from vdd in lock (mA) |  | 17.23, 0.577 | 15.12, 0.541 | 19.75, 0.667 | loop bench, transistor run, CI of 44d3c68 |
| Model against the settling run (%) | at most 20 | 12.5 | 16.6 | 15.6 | loop bench (model and schematic), CI of 44d3c68 |
| Largest difference of the two responses over the record, of the initial error (%) |  | 5.7 | 6.6 | 3.2 | loop bench (model and schematic), CI of 44d3c68 |
| Failed cases of the logic bench (30 cases) | 0 | 0 |  |  | logic bench, RTL in Icarus around the model and the macro's Verilog view, CI of 967634a |
| Unknown outputs after reset | 0 | 0 |  |  | logic bench, reset test in Icarus, CI of 967634a |
| Macro view against the model: lock from reset (%), output after lock (ppm) | within 20, within 200 | 0.0, -0.29 |  |  | logic bench, macro_lock (RTL and the Verilog view), CI of 967634a |
| Logic through the kit's flow: routing and DRC violations left | 0 | 0, 0 |  |  | flow bench (routed layout), CI of 967634a (by hand at 8b34adf the same) |
| Kit's KLayout deck (main rules and density) on the flow's filled GDS: errors | 0 | 0 |  |  | flow bench (routed layout), CI of 967634a (by hand at 8b34adf the same) |
| Worst setup slack, kit's slow and fast corners, 5% derate (ns) | at least 0 | 0.47, 0.87 |  |  | flow bench (routed layout), CI of 967634a (by hand at 8b34adf the same) |
| Worst hold slack, kit's slow and fast corners, 5% derate (ns) | at least 0 | 0.27, 0.10 |  |  | flow bench (routed layout), CI of 967634a (by hand at 8b34adf the same) |
| Lock error over the last 64 cycles, every block on transistors (ps) | at most 25 | 11.1 | | | make loop-full, before the repairs |
| Divider count errors, 452 periods on transistors | 0 | 0 | | | make loop-full, before the repairs |
| Power over the last 64 cycles, every block on transistors (mW) | at most 90 | 49.1 | | | make loop-full, before the repairs |

Rows that are not met or not built yet are listed, with their reasons and attempts, in signoff/pending,
which CI prints: the phase margin at ss_hot, the div edge's delay spread at tt and ss_hot, the jitter
stretch row at every corner, the crossings' misses, the quieter bias block, the
ladder's settling during band search and the parts not built yet.
The all-transistor rows come from one `make loop-full` at tt on the schematic before the repairs of an
earlier release (commit 96cd978), and have not been run again since.

The loop's gain at the three CI corners and the two passive crossings, from the pump's charge slope and
the oscillator's description with the one ICP table (code 6 at every tap), against the revised plan's aim
of 1.65 to 1.95 MHz with 57 degrees (the specification's rows are 1.6 to 2.4 MHz and 55 degrees):

| Corner | Kvco at lock (MHz/V) | Charge slope, DC UP current (uA) | Bandwidth (MHz) | Phase margin (deg) | Within 1.65 to 1.95 MHz and 57 deg | Run |
|---|---|---|---|---|---|---|
| tt | 83.7 | 260, 256 | 2.05 | 58.25 | no | model bench, CI of 44d3c68 |
| ss_hot | 85.0 | 240, 230 | 2.08 | 54.98 | no | model bench, CI of 44d3c68 |
| ff_cold | 81.5 | 289, 287 | 2.01 | 61.28 | no | model bench, CI of 44d3c68 |
| ss_bcs | 77.6 | 289, 288 | 1.93 | 62.1 | yes | model bench, signoff sim of benches/crossings.toml at c5e4c46 |
| ff_wcs | 89.0 | 231, 231 | 2.06 | 55.1 | no | model bench, signoff sim of benches/crossings.toml at c5e4c46 |

The loop stands above the aim at the CI corners, because the description's Kvco (82 to 85 MHz/V) is
higher than the old band table's (75 MHz/V), and at ss_hot the pump's slope adds 4.5% more. Setting the ICP
table and C2 for the aim is the next part of the pump's work across corners.

The jitter estimate by source against the budget of the revised plan, from the CI of 44d3c68, with the
MASH term through the pump's measured charge curve (estimate; the CI of a444d95, before the UP shifter's
repair and with the MASH term through a straight pump, in brackets):

| Source (ps rms, estimate) | Budget at 1.8 MHz | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| MASH 1-1, with the divider's delay by modulus history | 0.90 (MASH); the delay is in the divider's 0.25 | 1.05 (1.01) | 1.00 (1.06) | 1.10 (1.08) |
| VCO with its bias and ladder | 0.55 | 0.72 (0.73) | 0.91 (0.87) | 0.68 (0.69) |
| of which the ladder path |  | 0.68 (0.68) | 0.81 (0.78) | 0.67 (0.67) |
| Pump, bias and bleed | 0.30 | 0.26 (0.29) | 0.26 (0.29) | 0.23 (0.26) |
| Divider and PFD edges | 0.25 with the delay | 0.11 (0.11) | 0.19 (0.20) | 0.08 (0.08) |
| Filter resistors | 0.10 | 0.05 (0.05) | 0.06 (0.06) | 0.04 (0.04) |
| Total, root-sum-square | 1.13 | 1.31 (1.28) | 1.39 (1.41) | 1.32 (1.31) |
| Bandwidth (MHz) | 1.8 | 2.05 | 2.08 | 2.01 |

The jitter row (1.5 ps) is met at the three corners, and the stretch row (1.2 ps) is not. With the
latched UP shifter the pump's charge curve bent at short UP pulses at ss_hot, and the same estimate read
a MASH term of 3.58 ps there (pump design failures). The MASH term stands near 1 ps because the bandwidth
lies at 2.0 to 2.1 MHz, above the aim of 1.65 to 1.95 MHz that the one ICP table is to set, and the
divider's delay still spreads 4.8 and 6.9 ps at tt and ss_hot. The ladder path is the rest of the VCO
term: the filter cannot reach the ladder's own mirror (Oscillator, coil and output buffer, The ladder's
filter), and the quieter bias block was taken out again (bias design failures).

Plots (small PNGs). Each names its run and the commit of that run in its title.

| Plot | Run |
|---|---|
| ![tuning at tt](doc/plots/vco_tuning_tt.png) | vco bench at tt in the CI of b194929 (schematic with the extracted prescaler as the tank's load); ss_hot and ff_cold in doc/plots/vco_tuning_ss_hot.png and vco_tuning_ff_cold.png from the same run |
| ![lock from reset](doc/plots/lock_reset_tt.png) | model bench at tt in the CI of b194929: the RTL around the model from reset (model) |
| ![phase noise by source](doc/plots/phase_noise_tt.png) | model bench at tt in the CI of 44d3c68, drawn afterwards by benches/plot_noise.py from its phase_noise.csv: phase noise by source, the MASH term through the pump's measured charge curve (estimate, model) |
| ![settling run](doc/plots/lock_transient_tt.png) | loop bench at tt in the CI of 44d3c68, drawn afterwards by benches/plot_lock.py from its phase_error.csv: the settling run near lock with the 0.3 ns step (schematic PFD, pump, filter and bias, the oscillator's description) |
| ![all transistors](doc/plots/lock_transient_full_tt.png) | `make loop-full` at tt before the repairs (schematic, run at 96cd978, committed with 8df016e, drawn before the titles named a commit) |

## Crossings

CI signs off at tt, ss_hot and ff_cold. `make crossings` runs each block's shortest bench once, outside CI,
at the four crossings of benches/crossings.toml, which adds them as corners to the whole design's
configuration: ss at -40 C and ff at 125 C, both at 1.14 V and 3.135 V, and ss MOS and HBTs with bcs
resistors and capacitors and ff MOS and HBTs with wcs ones, both at 27 C and 1.2 V and 3.3 V. It runs the
bias, cp, vco, divider_short and pump benches at every crossing and the model bench at the two passive
ones, which are the loop bandwidth's worst. The configuration stays out of signoff/, because CI runs every
configuration there whole. One bench at one crossing runs with, for example,
`signoff sim benches/crossings.toml bias --corner ss_cold`.

The table holds what the run of 2026-12-21 printed (21:00 to 21:29 UTC, 3,050 CPU s, on the schematic
with the prescaler extracted, at commit 1c15166 with the benches' decks being moved out), a stopped bench
included. The divider row alone comes from a later run, `signoff sim divider_short` at each crossing
after the divider count was mended (commit c90ad5e), and the last two rows from the model bench alone at
82dd1f8. Every other figure is older than the CI of 00ada7a, and the crossings have not been run since,
except the bias bench at ss_cold from the moved configuration at 4ff4c6d, which printed the same 2.691 V
and 0.251 us. Model rows come from the model.

| Figure | Limit | ss_cold | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| Icp R1 (V) | | 2.691 | 2.707 | 2.700 | 2.643 |
| Bias start-up after pd (us) | at most 0.667 | 0.251 | 0.177 | 0.184 | 0.203 |
| Pump UP and DN mismatch (%) | at most 5 | bench stops: 1.383 V on a thin-oxide drain | 0.62 | bench stops: 1.379 V | 0.49 |
| Lowest and highest band (GHz) | at most 3.75, at least 3.90 | 3.377, 3.967 | 3.709, 4.339 | 3.712, 4.333 | 3.373, 3.966 |
| Smallest band overlap (% of a step) | at least 40 | 51.5 | 81.8 | 73.1 | 53.9 |
| Kvco spread over 0.5 to 1.9 V (%) | at most 10 | **11.0** | 3.5 | 9.5 | 4.3 |
| Band held over temperature, vtune margin (V) | at least 0 | 0.431 | 0.489 | 0.437 | 0.417 |
| Buffer swing (Vppd), HBT forward (V), varactor peak (V) | 0.4, 0.4, 3.63 | 0.81, 0.09, 3.18 | 0.86, 0.19, 3.16 | 0.87, 0.17, 3.23 | 0.82, 0.11, 3.24 |
| Divider errors over 6 or 7 periods at 4.4 GHz (run after c90ad5e) | 0 | 0 | 0 | 0 | 0 |
| Reference spur (dBc) | at most -40 (stretch -45) | bench stops: late never rises in its sweep | -49.7 | -49.9 | -52.6 |
| Smallest UP lead, late margin (ps) | at least 50, 50 | bench stops | 326, 143 | 260, 367 | 312, 348 |
| Bandwidth (MHz), model | 1.6 to 2.4 | not run | not run | 1.66 | 1.88 |
| Phase margin (deg), model | at least 55 | not run | not run | 63.8 | 57.1 |
| Deviation (%), lock from reset (us), model | 0.45 to 0.55, at most 20 | not run | not run | 0.500, 10.1 | 0.501, 11.8 |
| Random jitter (ps), estimate, model | at most 1.5 | not run | not run | **1.71** | **1.69** |
| Bandwidth (MHz), phase margin (deg), model, with the oscillator's description and the charge slope, run at 82dd1f8 | 1.6 to 2.4, at least 55 | not run | not run | 1.93, 62.08 | 2.08, **54.98** |
| Random jitter (ps), estimate with the corrected sources, run at 82dd1f8 | at most 1.5 | not run | not run | **2.42** | **1.68** |
| Bandwidth (MHz), phase margin (deg), random jitter (ps), with the DC-coupled output stage and the ladder filter, run at c5e4c46 | 1.6 to 2.4, at least 55, at most 1.5 (stretch 1.2) | not run | not run | 1.93, 62.10, 1.32 | 2.06, 55.14, 1.29 |

Icp R1 stays within 2.64 to 2.71 V at every crossing, so the loop gain follows Kvco alone and both passive
crossings keep the bandwidth and phase margin. The last two rows come from `signoff sim
benches/crossings.toml model` at ss_bcs and ff_wcs on commit 82dd1f8, with the oscillator's description
(77.7 and 89.8 MHz/V against 67.6 and 80.0 from the older band table) and the pump's charge slope. The phase
margin missed at ff_wcs by 0.02 degrees, and the corrected jitter estimate carried the divider's delay by
modulus history, which made its MASH term 2.18 ps at ss_bcs. The same runs at c5e4c46, with the prescaler's
output stage DC-coupled and the ladder filter, meet the bandwidth, phase margin and jitter rows at both
crossings (the row above) and miss the stretch row of 1.2 ps. The misses
stand in signoff/pending and doc/failures/crossings.rst: the pump's UP shifter puts a 1.38 V spike on a
thin-oxide drain at ss_cold and ss_bcs, the late flag's delay is too slow at ss_cold for the pump bench's
sweep, and Kvco is 11% off flat at ss_cold. The divider
benches first counted 2 of 6 and 5 of 7 periods wrong at ss_cold and ss_bcs, where the divider's delay
moved with the modulus history across an input edge; the count now comes from each div edge's position
among the input edges. The full divider bench then gave 0 of 17 at ss_cold, with an mc margin of -88 ps.
That wander is more than a counting hazard. A div edge that moves with the modulus history folds the
MASH noise into the loop's band, so it is a noise source that the jitter estimate does not count yet
(see The model and the jitter estimate below).

## The prescaler layout

![prescaler layout](doc/plots/prescaler_layout.png)

The prescaler is the one block drawn in layout. layout/prescaler.py places the kit's PCells (npn13G2, rppd,
rhigh, cmim and the thick- and thin-oxide MOS) and draws every wire as an explicit rectangle on a fixed
floorplan. `make layout` runs it under KLayout and writes build/gds/prescaler.gds, which is never committed,
and `make layout-plot` draws the picture above. The cell is 577 um by 71 um (41,032 um2) and its wiring carries 1,546 fF
(figures of `signoff run signoff/prescaler.toml` on this change, with the DC-coupled output stage).

The cell is one row. From the left: the input followers, the ckl shifters and the bias references with
their MIMs above them, then the 4/5's six latches as A slave, B master, A master, B slave, B followers,
C master and C slave, then the C and M followers, the modulus gate, the divide-by-2's slave and master,
the output stage and the mc converter. B's slave sits between the two masters it feeds, so b reaches both
through one gap each, and Q4 reaches the modulus gate through one gap. Every latch is drawn as its
schematic: the data and hold pairs in the top row, the clock pair under them (the gated masters have the
y pair and the hold cascode between), one 20-finger tail at the bottom. Each pair is a mirror image about
its shared emitter node, and both nets of a pair (clock, data, output) run on neighbouring tracks of equal
length. The six clock buses run the length of the row under the HBTs on Metal3, and the follower mirrors
and the input mirrors are common-centroid (A B B A). Each HBT's substrate ring is contacted to vss on its
lower side and each cell has a p+ tie strip under its vss rail; there is no separate guard ring around the
HBT core. vss and vdd33 run on wide Metal5 straps below and above the row. The coil stays outside the cell.
In the output stage the comparator's tail sits on the vss rail with the thin-oxide pair and its mirror above
it and the two inverters to its right, and the Q4 followers stand over their divider resistors and bypass
MIMs at the right end. Q4 and Q4b leave the wiring channel at the stage's left edge and run under the
vdd33 strap, rather than beside mcyb across the whole stage.

signoff/prescaler.toml signs the prescaler off alone (kind analog): zero DRC errors in the kit's KLayout
deck, an LVS match (160 devices, 8 ports), capacitance extraction, and the prescaler bench on the extracted
netlist at 4.4 GHz on the tank's smallest swing, with mc changing on consecutive prescaler cycles, at the
three corners. In signoff/gerspan.toml the prescaler has its layout key, so the vco, divider, model, pump
and loop benches all simulate the extracted netlist, and the schematic no longer carries estimated wire
loads. Magic extracts each finger of a MOS as an instance of its own, 343 in all, which made every bench
that holds the prescaler about three times dearer (the prescaler bench took 280 CPU s at tt). `make
extracted` therefore joins the fingers of each device back into one instance with m (gerspan/fingers.py,
37 instances, junction areas kept per net), and both configurations name that file as the prescaler's
extracted netlist, which signoff matches against the schematic and against Magic's capacitance. The
prescaler bench then takes 87 CPU s at tt with the same result (0 of 50 periods wrong, mc margin 326 ps). doc/failures/prescaler_layout.rst lists the DRC, LVS and extraction failures met on the way; the
first floorplan put 134 fF on b and bb, and the present one 30 fF.

The extracted prescaler is slower than its bare schematic. `make prescaler-speed` steps the prescaler
bench's clocked run up from 4.4 GHz, with mc driven by a kit buffer right after each pout edge, to the
first failure and then halves the interval down to 0.25 GHz. It was run by hand on this layout's
extraction with each finger still an instance of its own (benches/prescaler_speed.py at ss_hot, single
points in 0.25 GHz steps at tt and ff_cold), and on the schematic at each corner:

| Corner | Schematic, highest clean (GHz) | Extracted, highest clean (GHz) | Extracted, first failure (GHz) |
|---|---|---|---|
| ss_hot | 7.90 (8.15 fails, 6 wrong periods) | 5.65 | 5.90 (13 wrong periods) |
| tt | 10.40 (10.65 fails, 18 wrong periods) | at least 6.65 (not pushed further) | none found |
| ff_cold | at least 11.90 (the sweep's top) | at least 7.65 (not pushed further) | none found |

At ss_hot the wiring takes 28% of the speed, and the extracted prescaler keeps 28% of margin over 4.4 GHz.
The schematic here carries no wire loads at all. The clock buses (80 to 115 fF each, driven by the input
followers and, for ckl, through the 300 fF coupling MIMs) and the 21 to 32 fF on the latch outputs that
cross a cell are the largest additions.

## The closed loop

With every block on transistors a time step costs 16 to 19 ms at one job a core, and the deck takes 285 to
465 steps a nanosecond, so a 3 us run costs four to nine CPU hours at one corner. The loop bench in CI
therefore uses the specification's two-run form at every corner, and `make loop-full` runs the whole loop
on transistors at tt by hand:

1. A power-up run without the counters ramps both supplies from zero and lets the bias block start as it
   does on the chip. For its last two cycles the PFD's div input follows an inverted copy of the reference,
   so the snapshot holds the PFD at rest. Band search trials pick the band as the logic does (the nearer
   bracketing band) and the tap nearest 3.84 GHz, and measure the oscillator there. The trials of a stage
   run side by side with the one the search needs next if the first of them comes out below the target,
   and the search reads only the trials it asks for; the vtune load is measured beside the whole search.
2. The settling run keeps the PFD, the pump with its buffer, the filter and the bias on transistors. The
   oscillator is a linear model of the oscillator's description at the band the search picked
   (gerspan/oscillator.py, the vco bench's own decks and points, measured beside the taps' trials as
   soon as the search has chosen the band): the vtune that gives 3.84 GHz and the gain there, loaded by
   the vtune load measured in the whole top at the corner. The divider is an ideal divide-by-(24 + s)
   phase accumulator, with nothing fitted and no delay of its own. The run starts near lock, as Gerspan
   architecture (Revision after the anchored model) asks: C1, cpout, vtune and the pump's dummy at the
   description's lock vtune, the pump freed from its preset at 1 ns, before the first reference edge, and
   the divider's first edge placed at the bleed's offset plus the mean of the modulator's dither from
   reset. From its first edge after 20 ns the reference comes 0.3 ns earlier, and the run lasts 300
   reference cycles after that (2 us). The loop then crosses its settled value, overshoots and settles,
   and the first 5-cycle mean after the step lies 155 ps (tt) and 128 ps (ff_cold) from the settled value,
   less than 0.3 ns because the dither of those cycles and the bleed's estimate of the offset take part of
   it (loop design failures, The settling run near lock). It gives lock_error_ps, settle_us and
   drift_ps_per_us.
3. Eleven reference cycles on transistors alone, with the MASH in d_cosim, start in lock beside the
   settling run: every filter node at the vtune that the trials put at 3.84 GHz (the same start as the
   run that finds the divider's first edge), the pump free from the start, and the reference placed so
   that the PFD sees the locked offset of the block measurements' PFD-into-pump run plus the mean of the
   modulator's dither from reset (312 ps with the pipelined MASH). Their phase errors are read from the
   settling run's settled value once that run has ended, and the bench prints how far the start lay from
   it (locked_start_from_settled_ps: 18.3 ps at ss_hot and 3.3 ps at ff_cold in `signoff sim` of the
   loop bench by hand with the settling run near lock, schematic). They give count_errors, wrong_sign (charge through a 0 V source in
   series with the pump output) and power_mw.
4. The model bench's block measurements (filter, pump currents, PFD into the pump) run at the search's
   band as soon as the oscillator's description there is measured, beside the taps' trials. The model then
   starts from the settling run's own state just before the reference's step: cpout, C1 and vtune read
   from the run's record, the deck's linear oscillator, the first divider edge at the phase error the run measured
   there, and the modulator at the same place in its sequence (checked against the run's divider periods
   counted in oscillator cycles). It runs the same 300 cycles, which gives model_error_pct from the three
   step features and model_shape_error_pct, the largest difference between the two responses in percent
   of the run's initial error. model/compare.py states when a response counts as crossing, overshooting or settling.

Phase error is measured from its settled value, because the bleed (10% of Icp) holds the locked PFD about
0.5 ns away from zero.

`make loop-full` runs the same power-up and band search, then the whole loop on transistors from the preset
with the reference moved by the settling run's step (0.5 ns in the recorded run, 0.3 ns now) for 450
reference cycles after the pump is released. At tt, before the repairs of
this release, it took 890,892 steps and 15,572 CPU seconds. Lock error over the last 64 cycles was 11.1 ps,
all 452 divider periods counted right, late never rose and power was 49.1 mW. A plain fit to single
cycles put the drift of the settled value at -86 ps a microsecond, which the modulator's dither alone can
move by up to 46 ps a microsecond, so 13 cycles counted as wrong-sign against that window's mean (pending:
loop_full_drift). The settling run now prints its drift from 32-cycle means instead, -3.1 ps a microsecond
at tt in the CI of 00ada7a, and `make loop-full` has not been run again. doc/plots/lock_transient_full_tt.png
is its transient.

## Logic

The control logic is in rtl/ (doc/logic.rst gives its ports, registers and states). After reset it starts
on its own at N = 25.6 with spread off: a 100-cycle bias wait, a 3-bit band search with vtune held at 1.2 V
(256 cycles a count, the nearer bracketing band, a fourth window at code 0), a preset tap from the remaining
count error, then acquisition with the pump code that the ICP table gives for that tap. locked needs 256
cycles within one count and no late; a window off by two or four late cycles in 64 drop it and set lol. The
logic bench (`make logic`, about a CPU minute) drives the RTL in Icarus with cocotb and closes its loops
around the model, in 30 cases (placed band tables, calibrations that cannot succeed on either side, a
slipping oscillator, spread at N = 26.0 and its mean phase as it starts and stops, both write orders,
refused writes, spread at a band's edge and at the profile's lowest point, spread off while locked,
acquisition from half a band step, a band search cut by power-down or restart, an NDIV write while locked,
relock after a transient loss), and checks s bit for bit against the model's MASH twin. Register accesses
take wait states (one for a read, 17 for a checked write), the band search aborts on power-down and
restart, and the modulator's output is its plain MASH 1-1 sequence one reference cycle late, because its
second accumulator is pipelined (doc/logic.rst).

The control logic goes through the kit's stock OpenROAD flow (flow/run.sh and its config and constraints,
`make flow`, bench flow). ref_clk is 150 MHz, div clocks the divider's Gray counter and its reset release,
and the two crossings into ref_clk are bounded by set_max_delay with hold cut. The flow leaves out its own
`make lvs`, which fails as installed. The earlier RTL, with a zero-wait-state register block and the
spread's word formed and accumulated in one cycle, missed setup by 9.73 ns (slow) and 2.59 ns (fast) in
the CI of 00ada7a. The register block now answers from registers with wait states, the spread's peak and
word are registers and the MASH's second stage is pipelined (flow design failures).

The 5% derate is part of the constraints, so the flow's own repair after the clock tree and at global
routing works against it, and the timing sessions report each corner with and without it. After routing
the fillers go in largest first, because sg13g2_fill_8 carries more Activ than the smaller ones, and
flow/activ_fill.py adds 5 um squares of Activ fill wherever the kit's fill spacings allow, which brings
Activ above the kit's 35% density. Decoupling cells placed ahead of the detailed router did that before
(their Metal1 breaks M1.b when they go in after it), but they doubled the router's time (flow design
failures). The metal fill uses our own rules (flow/fill.json, shapes of 1 to 5 um) and also covers the
ring between the core and the die's edge (flow/ring_fill.tcl). The flow bench then runs the kit's KLayout
deck, its main rule set with the density rules, on the filled GDS (row flow_klayout_drc) and writes each
rule's count to klayout_drc_rules.txt in its run folder. The deck's extra rule set is left out,
because in a run by hand on an earlier GDS of the flow it alone took 24.5 minutes. flow/run.sh by hand on
the RTL of e6cb145 without the decoupling cells routed in 2,268 CPU s of detailed routing (4,437 with
them, in the CI of 967634a), and the kit's deck, run on its filled GDS as the bench runs it, found no
error in 485 s, with Activ at 35.94%. The routed logic met setup and hold at both corners with the
derate in the flow bench by hand on the RTL of 8b34adf (setup 0.47 and 0.87 ns, hold 0.27 and 0.10 ns at
slow and fast). The first run with the flow's stock fill found five density errors (flow design failures).

views/gerspan_analog.v is a behavioural Verilog view of the analog macro for integrators, with the ports of
circuits/pll.sp in their order. It models the band table with one tuning gain, the tri-state PFD with the
bleed's offset and its late flag, the pump's code and preset taps, the filter's R1, C1 and C2 solved
between events, and the 24 + s divider, and it has no noise and no analog start-up. The logic bench's case
macro_lock runs the RTL against it from reset and compares with the same lock around the model: band,
tap, the rise of locked within 20% (rows macro_view_lock and macro_view_frequency), and the output over
2048 cycles after lock within 200 ppm of 25.6 times the reference. `make macro-view` compiles the view with
the logic and fails on any warning.

## The model and the jitter estimate

The edge-by-edge loop model is in model/ (numpy and scipy). It runs from one reference or divider edge to
the next: the tri-state PFD with its measured reset delay and UP widening, the pump and bleed, the filter
solved exactly between edges with the vtune load, and the oscillator phase from the measured band table.
model/mash.py is a cycle-exact twin of rtl/mash11.sv, model/linear.py gives the loop with the PFD's sampling
delay, and model/compare.py compares a phase-step response with a transistor run. The model bench
(`make model`) measures every block at the corner in short runs and prints bandwidth, phase margin,
deviation (the RTL's spread in Icarus), lock time from reset (the RTL around the model) and the jitter
estimate. doc/plots/lock_reset_tt.png shows a lock from reset at tt.

ngspice has no periodic noise analysis and its devices are silent in a transient, so random jitter is an
estimate from simulated sensitivities and device noise. The model bench runs the estimate's own short
decks (benches/noise_*.cir, filled and read by gerspan/noise_measure.py) at the model's lock point, and
model/noise.py shapes what they measured by the linear loop and integrates each source from 10 kHz to
100 MHz. model/ itself runs no simulator and imports nothing from gerspan/. The sources are these:

- The oscillator's impulse sensitivity from 20 kicks of each sign in two transients, and .noise at held
  points of the cycle for the tank's own noise.
- The oscillator pushed on both of its bias paths, each by a DC change at its own node: the varactor-bias
  ladder (about -4.7 MHz/uA of ib_vco at tt) and the tail (about +0.8 MHz/uA). The noise of the bias block
  reaches the oscillator on both, and the ladder's own devices are sources too.
- The pump, with its sources split in two. Those that every pump current shares (ib_cp, the pump's
  reference, the DAC's mirrors) are summed with their signs over the PFD states, from an .ac transfer per
  state weighted by the state's share of a locked cycle, because a common change of every pump current
  moves almost no charge in lock. The private sources of each state are summed as power.
- The filter resistors, and the PFD's and divider's edges.
- The MASH 1-1 and spread, through a loop run cycle by cycle in which each cycle's pump charge is read off
  the PFD-into-pump curve that the model bench measures over the locked offset plus and minus 400 ps in
  50 ps steps. A pump whose charge bends over the leads that the locked loop visits folds the MASH noise
  into the loop's band, which the linear loop cannot show. The filter is solved exactly over each period,
  the oscillator is linear at the lock point's Kvco, and the divider's delay for each modulus history
  (this period's s and the previous one's) moves each divider edge. The model bench measures that delay
  table at its lock point (gerspan/divider_history.py, extracted prescaler), because a delay tied to the
  values or changes of s folds the MASH noise too. The run takes 16384 cycles of warm-up and removes the
  part locked to the spread's profile as the mean waveform over whole spread periods. The linear loop's
  MASH term with the pump's slope near lock is printed beside it as rj_mash_line_ps, and the two agree
  within 0.3% for a straight pump (tests/test_noise.py).

The reference is stated as a line of its own, rj_reference_ps, for an assumed 150 MHz crystal oscillator
of -90 dBc/Hz at 100 Hz, -120 at 1 kHz, -140 at 10 kHz, -150 at 100 kHz and -155 from 1 MHz, through N
times the closed loop. It is not part of rj_ps. In the oscillator's kicked and pushed runs the tank is
loaded by the extracted prescaler, dividing by 8 on its own ramped supply, and by the output buffer, as in
the vco bench, and the model bench prints that oscillator's frequency at the lock point beside the
description's (noise_oscillator_ghz, description_lock_ghz). The held and bias decks keep the prescaler's
input stage alone, because Newton finds no operating point with the whole prescaler powered.
doc/plots/phase_noise_tt.png shows the phase noise by source at tt.

With the sources corrected, the MASH term with the divider's delay and the VCO term through the ladder
carried most of the estimate. Most of the div edge's tie to s came from the prescaler's AC-coupled output
stage, which is now DC-coupled (doc/failures/divider.rst), and the ladder mirror's gate now has its own
filter, bypassed while pre_en is high (Gerspan datasheet, Varactor bias filter). With both, the estimate
meets the jitter row at the three corners and misses the stretch row (the table by source under Results).

## Release

`signoff run --release signoff/prescaler.toml` (commit c89ea3f, one core, 4.4 minutes) ends `SIGNOFF PASS
prescaler: 6 passed`: DRC, LVS, extraction, divide_4g4_extracted at the three corners and the layout fault.
`signoff run --release signoff/gerspan.toml` was not run. A release run costs more than CI, since it also
runs the R1 fault (release = true, its three model-bench reruns), and the release bar allows nothing open,
so every row of signoff/pending under a gerspan key would fail it: phase_margin and divider_delay_spread,
and the R1 fault with phase_margin. None of them has three recorded
attempts yet, so none can stand as out of reach.

## Cost of a run

The clean-clone run of 44d3c68 (empty HOME, eight cores, nothing beside it) ended `SIGNOFF OPEN` after 56
minutes 57 seconds, within the 60 minutes CI must keep to: spec check 3,064 s, with the loop chains at
1,829, 1,344 and 2,077 s of wall time (tt, ss_hot, ff_cold), and fault phase 329 s. The prescaler's own
configuration ended `SIGNOFF PASS` beside it. The run of 20d1cec before the UP shifter's repair took 48
minutes 9 seconds, with its loop chains at 1,269, 1,001 and 1,479 s. The repair lengthened the
PFD-into-pump run, which lies on the loop chain, from 45 to 69 cycles (231 CPU s at ff_cold in that run,
of which the 24 added cycles take about a third); the rest of the difference was not traced and may be the machine's. Every ngspice run of every
bench takes one of as many slots as the machine has cores, so the benches do not slow each other down by
running more simulators than cores. The model bench runs its pump, divider and noise runs side by side
from the lock point, the loop bench runs the band search's next trials ahead and its locked cycles beside
its settling run, and the flow routes on four threads behind the loop chains.

The CI of e6cb145, before the run of 20d1cec, failed after 119 minutes 41 seconds. On the machine of the runs by hand that
followed it, the same decks took about twice the CPU a step that they take on the machine of the run of
20d1cec (the settling run at ff_cold, 91,504 steps: 1,396 CPU s at 9dbd2c5 against 718 CPU s at
ac65142), and the loop bench's chain, which signoff starts behind the vco, divider, model and pump
benches, was the critical path, with its ten locked cycles waiting for the settling run. They now run
beside it, from the trials' lock vtune and the PFD-into-pump run's locked offset, and the oscillator's
description and the block measurements run beside the taps' trials (loop design failures). The flow also
runs without decoupling cells, the kicked noise runs take half the steps, and the R1 fault runs only at
release until its row can count it. On a machine as slow as that one, the run of 20d1cec would take
longer; that was not measured. doc/ci.rst gives CI's wall time in each recorded run, the timelines of the
later ones, and the runs, steps and CPU of each bench from the older CI of d3b4bcd, the last one tallied
bench by bench.

## Running it

.ci/setup checks for every tool below and stops on the first one missing. It installs make and rsync
with apt-get when they are absent and the Python packages with pip; the others come with the machine's
image.

- ngspice 45 with XSPICE d_cosim and its Icarus shim
- Icarus Verilog 13 (iverilog and vvp)
- KLayout with Python (0.30 here), which draws the prescaler and its picture
- Magic and netgen, which `signoff` uses for extraction and LVS
- OpenROAD and Yosys, for the logic's flow bench
- `signoff`, the sign-off command, which judges every row of the specification
- the IHP SG13G2 kit in `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`)
- the OpenROAD flow scripts in `$FLOW_HOME` (a Makefile there), which the flow bench runs with the kit
- Python 3.11 with the packages in requirements.txt: numpy, scipy, matplotlib, pytest, and cocotb and
  cocotbext-apb for the logic bench

The last line `signoff` prints is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failing item stands in signoff/pending.

Two commands do everything on a fresh machine:

```
bash .ci/setup && make loop     # the closed loop at tt: prints its figures, writes doc/plots/lock_transient_tt.png
bash .ci/setup && make test     # the project's own tests
```

On a fresh clone `make loop` first compiles the RTL, draws the prescaler and extracts it (about 12 s),
because every bench that holds the prescaler simulates its extracted netlist. Every target that runs
such a bench (loop, model, vco, divider, divider_short, pump, prescaler, prescaler-speed, crossings and
signoff) does the same. `make loop-full` runs every cell on its schematic and needs no extraction. Both
commands were run on a fresh clone of commit 7ec4760 with an empty HOME and nothing else on the machine:
`bash .ci/setup && make test` took 19 s of wall time (714 tests passed), and `bash .ci/setup && make loop`
took 1,361 s (22 minutes 41 seconds), printed every loop row met at tt (model_agreement 14.93%) and wrote
the plot. Earlier, at 933e22b, `make loop` took 3,532 s with a whole CI run sharing the same eight cores.
While any loop row is open, `signoff sim` exits 1 and prints that row as unmet. The target still draws
the plot whenever the bench wrote its phase error, prints signoff's exit status, and finishes. It stops
with an error only when the bench left no phase error behind.

`make layout` draws the prescaler (a few seconds), `make extracted` has signoff extract it and joins its
MOS fingers, `make prescaler` runs the prescaler bench alone on its extracted layout (`SCHEMATIC=1` on its schematic), and `make prescaler-speed` finds the highest input
frequency that the prescaler divides cleanly, schematic and extracted, at the three corners (about 15 CPU
minutes a corner and netlist).

Every bench's circuit is a plain ngspice deck, benches/NAME.cir. A bench fills it with the corner's
models, the cells and its own parameters (gerspan/deck.py), and keeps the sweeps and the measurement in
Python. To run one deck by hand at a corner of the limits file:

```
python3 -m gerspan.deck cp_taps --corner ss_hot
```

This writes the corner's files and the filled deck into build/deck/cp_taps-ss_hot/ and runs ngspice there,
on the schematics of every cell. `--param name=value` changes one of the deck's `.param` values. A deck
that starts from another run's data (a snapshot, an edge list) says in its first lines which run writes
that file, for example:

```
python3 -m gerspan.deck divider_power_up --corner tt
python3 benches/divider.py --snapshot build/deck/divider_power_up-tt/startup.ic build/deck/divider_clocked-tt/snapshot.ic
python3 -m gerspan.deck divider_clocked --corner tt
```

| Deck | What it runs |
|---|---|
| bias_r1, bias_startup, bias_noise | R1 replica in a DC sweep; supply ramp with pd released through a kit buffer (the ramp run holds pd low); .noise of ib_vco and ib_cp into diode loads, with each device's share |
| cp_static, cp_taps | Pump currents at codes 6, 0 and 15 with out forced; preset tap voltages on the loop filter |
| cp_balance, cp_kick | Locked-like cycles at tap 3 for the UP width that balances the bleed; release from tap 3 into eight cycles |
| pump_bias_seed, pump_oscillator, pump_lock | Bias operating point; oscillator, buffer and prescaler at one band and vtune; PFD, pump and filter on edge lists |
| vco_operating, vco_transient | Tank DC level, taps and vtune capacitance; one band and vtune point from a current kick |
| divider_tank, divider_power_up, divider_clocked | The tank's smallest swing; the divider from zero supplies; 4.4 GHz, or 3.84 GHz at the lock point, with s from a 4-bit LFSR that also passes through zero, so every modulus history occurs |
| prescaler_power_up, prescaler_clocked | The 8/9 alone, power-up and clocked (`buffered=1` for the speed sweep) |
| model_bands, model_filter, model_pump, model_pfd | The model bench's band table (every band at its lowest, centre and highest tap, each point from its own start), filter elements, pump currents at all 16 codes, PFD into the pump |
| noise_oscillator, noise_frozen, noise_bias, noise_pump, noise_stage, noise_edge | The jitter estimate: the oscillator's kicks and pushed runs, .noise at held points of its cycle, its bias paths, the pump per PFD state with its shared nodes' transfers, a logic stage's noise and its edge |
| loop_behavioural, loop_settling | Behavioural loop with the MASH in d_cosim; the loop bench's settling run |
| loop_power_up, loop_run | Whole PLL power-up without counters; whole PLL on transistors from it |

`make model` runs the model bench at tt (4 minutes 39 seconds of wall time in a signoff sim at 685188f
with the flow bench beside it, against 8.6 minutes alone at 7044c46; 954 CPU s of ngspice in the CI of
7ec4760) and redraws doc/plots/lock_reset_tt.png and doc/plots/phase_noise_tt.png. `make vco` runs the vco bench and redraws doc/plots/vco_tuning_tt.png.
`make logic`, `make bias`, `make cp`, `make divider`, `make divider_short` and `make pump` run one bench each
(`CORNER=ss_hot` picks another corner).

`make loop-full` runs the whole loop on transistors for 3 us at tt (see above). It runs by hand, outside
signoff, with the kit's corner libraries for the corner of the limits file (`CORNER=ss_hot` picks another)
and the leaf cells' schematics, in build/loop_full/, and writes doc/plots/lock_transient_full_tt.png.

`.ci/run` is what CI runs: it installs the tools, builds the logic, the layout and its extraction, runs
`make test`, then `signoff run` on every configuration in signoff/ (the prescaler's on one core beside the
whole design's on the rest), prints signoff/pending and its own wall time, and fails on `SIGNOFF FAIL` or
`SIGNOFF ERROR`. The crossings' configuration is kept in benches/ for that reason.

The plots in doc/plots are drawn by benches/plot_vco.py (by `make vco`, from the vco bench's table),
benches/plot_lock.py (by `make loop` and `make loop-full`, from the phase error), benches/plot_lock_reset.py
and benches/plot_noise.py (by `make model`) and layout/plot_prescaler.py (by `make layout-plot`). Each title
names the run and the commit it was drawn at, marked when the working tree differed from that commit.
